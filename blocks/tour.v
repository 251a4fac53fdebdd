module tour (
  input  wire       clk,
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       carry_in,
  output reg  [3:0] sum,
  output reg        carry_out
);

  reg  [3:0] a_q;
  reg  [3:0] b_q;
  reg        carry_in_q;
  wire [4:0] carry;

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

  // sum and output registers
  always @(posedge clk) begin
    sum       <= a_q ^ b_q ^ carry[3:0];
    carry_out <= carry[4];
  end

endmodule
