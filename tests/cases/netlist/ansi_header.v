// An ANSI header: each direction and range holds for the names after it
module ansi (
    input [1:0] a,
    input wire b, c,
    output [1:0] y,
    output wire z
);
  wire n1;

  NAND2xp5_ASAP7_75t_R u1 (.A(a[1]), .B(b), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(y[1]));
  NAND2xp5_ASAP7_75t_R u3 (.A(a[0]), .B(c), .Y(y[0]));
  BUFx2_ASAP7_75t_R u4 (.A(c), .Y(z));
endmodule
