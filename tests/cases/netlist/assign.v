// assign joins two nets: an output port to an internal net, and constants to a net or a port
module alias (in, out, tied);
 input in;
 output out, tied;
 wire n1, n2, high;

 assign high = 1'b1;
 assign out = n2, tied = 1'b0;
 INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
 NAND2xp5_ASAP7_75t_R u2 (.A(n1), .B(high), .Y(n2));
endmodule
