// Fails: the instance u1 begun on line 6 is never closed
module unclosed (in, out);
 input in;
 output out;
 wire n1;
 INVx1_ASAP7_75t_R u1 (.A(in),
    .Y(n1)
 INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out));
endmodule
