/* Buses: ranges either way round, bit and part selects, a concatenation into a submodule's bus pins, and
   constants. The top is the last module. */
module pair (in, out);
 input [1:0] in;
 output [1:0] out;
 BUFx2_ASAP7_75t_R p0 (.A(in[0]), .Y(out[0]));
 BUFx2_ASAP7_75t_R p1 (.A(in[1]), .Y(out[1]));
endmodule

module buses (a, sel, y);
 input [3:0] a;
 input [0:1] sel;
 output [3:0] y;
 wire [7:4] mid;

 BUFx2_ASAP7_75t_R b0 (.A(a[0]), .Y(mid[4]));
 AND2x2_ASAP7_75t_R t0 (.A(mid[4]), .B(1'b1), .Y(y[0]));
 AO21x1_ASAP7_75t_R t1 (.A1(sel[0]), .A2(1'b0), .B(1'bx), .Y(y[1]));
 pair h0 (.in(a[3:2]), .out({y[3], y[2]}));
 pair h1 (.in(sel), .out(mid[6:5]));
 BUFx2_ASAP7_75t_R spare (.A(a[1]), .Y());
endmodule
