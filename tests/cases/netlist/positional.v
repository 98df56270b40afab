// Fails: u2 on line 7 connects its pins by position
module positional (in, out);
 input in;
 output out;
 wire n1;
 INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
 INVx1_ASAP7_75t_R u2 (n1, out);
endmodule
