// A header and instances across lines, as OpenROAD's write_verilog lays them out, and two statements on one line
module chain (in,
    side,
    out);
 input in;
 input side;
 output out;

 wire n1;
 wire n2;

 INVx1_ASAP7_75t_R s1 (.A(in),
    .Y(n1));
 NAND2xp5_ASAP7_75t_R
    s2
    (
    .A(n1), .B(side),
    .Y(n2)
    ); BUFx2_ASAP7_75t_R s3 (.A(n2), .Y(out));
endmodule
