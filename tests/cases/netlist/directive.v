`timescale 1ns / 1ps
// Fails: `timescale above is skipped, but `define on line 3 would change what follows
`define CELL INVx1_ASAP7_75t_R
module directive (in, out);
 input in;
 output out;
 INVx1_ASAP7_75t_R u1 (.A(in), .Y(out));
endmodule
