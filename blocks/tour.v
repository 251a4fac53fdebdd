module tour (
  input  wire       clk,
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       carry_in,
  output reg  [3:0] sum,
  output reg        carry_out,
  output reg        carry_out_fa,
  output reg  [3:0] sum_mirror,
  output reg        carry_out_mirror,
  output reg  [3:0] sum_hampel,
  output reg        carry_out_hampel
);

  reg  [3:0] a_q;
  reg  [3:0] b_q;
  reg        carry_in_q;
  wire [4:0] carry;
  wire [4:0] carry_fa;
  wire [3:0] sum_fa;
  wire [4:0] carry_mirror;
  wire [3:0] sum_mirror_next;
  wire [4:0] carry_hampel;
  wire [3:0] sum_hampel_next;

  // input registers
  always @(posedge clk) begin
    a_q        <= a;
    b_q        <= b;
    carry_in_q <= carry_in;
  end

  // carry chain
  assign carry[0] = carry_in_q;

  um_maj3_gla_1 carry0 (.A(a_q[0]), .B(b_q[0]), .C(carry[0]), .X(carry[1]));
  um_maj3_gla_1 carry1 (.A(a_q[1]), .B(b_q[1]), .C(carry[1]), .X(carry[2]));
  um_maj3_gla_1 carry2 (.A(a_q[2]), .B(b_q[2]), .C(carry[2]), .X(carry[3]));
  um_maj3_gla_1 carry3 (.A(a_q[3]), .B(b_q[3]), .C(carry[3]), .X(carry[4]));

  // full-adder chain
  assign carry_fa[0] = carry_in_q;

  um_fa_gla_1 adder0 (.A(a_q[0]), .B(b_q[0]), .CI(carry_fa[0]), .S(sum_fa[0]), .CO(carry_fa[1]));
  um_fa_gla_1 adder1 (.A(a_q[1]), .B(b_q[1]), .CI(carry_fa[1]), .S(sum_fa[1]), .CO(carry_fa[2]));
  um_fa_gla_1 adder2 (.A(a_q[2]), .B(b_q[2]), .CI(carry_fa[2]), .S(sum_fa[2]), .CO(carry_fa[3]));
  um_fa_gla_1 adder3 (.A(a_q[3]), .B(b_q[3]), .CI(carry_fa[3]), .S(sum_fa[3]), .CO(carry_fa[4]));

  // mirror full-adder chain
  assign carry_mirror[0] = carry_in_q;

  um_fa_mirror_1 mirror0 (.A(a_q[0]), .B(b_q[0]), .CI(carry_mirror[0]), .S(sum_mirror_next[0]), .CO(carry_mirror[1]));
  um_fa_mirror_1 mirror1 (.A(a_q[1]), .B(b_q[1]), .CI(carry_mirror[1]), .S(sum_mirror_next[1]), .CO(carry_mirror[2]));
  um_fa_mirror_1 mirror2 (.A(a_q[2]), .B(b_q[2]), .CI(carry_mirror[2]), .S(sum_mirror_next[2]), .CO(carry_mirror[3]));
  um_fa_mirror_1 mirror3 (.A(a_q[3]), .B(b_q[3]), .CI(carry_mirror[3]), .S(sum_mirror_next[3]), .CO(carry_mirror[4]));

  // Hampel full-adder chain
  assign carry_hampel[0] = carry_in_q;

  um_fa_hampel_1 hampel0 (.A(a_q[0]), .B(b_q[0]), .CI(carry_hampel[0]), .S(sum_hampel_next[0]), .CO(carry_hampel[1]));
  um_fa_hampel_1 hampel1 (.A(a_q[1]), .B(b_q[1]), .CI(carry_hampel[1]), .S(sum_hampel_next[1]), .CO(carry_hampel[2]));
  um_fa_hampel_1 hampel2 (.A(a_q[2]), .B(b_q[2]), .CI(carry_hampel[2]), .S(sum_hampel_next[2]), .CO(carry_hampel[3]));
  um_fa_hampel_1 hampel3 (.A(a_q[3]), .B(b_q[3]), .CI(carry_hampel[3]), .S(sum_hampel_next[3]), .CO(carry_hampel[4]));

  // output registers
  always @(posedge clk) begin
    sum              <= sum_fa;
    carry_out        <= carry[4];
    carry_out_fa     <= carry_fa[4];
    sum_mirror       <= sum_mirror_next;
    carry_out_mirror <= carry_mirror[4];
    sum_hampel       <= sum_hampel_next;
    carry_out_hampel <= carry_hampel[4];
  end

endmodule
