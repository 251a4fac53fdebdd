module fa_bit (
  input  wire a,
  input  wire b,
  input  wire ci,
  output wire s,
  output wire co
);

  assign {co, s} = a + b + ci;

endmodule
