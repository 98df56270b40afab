// Three stages in a chain: INVx1 into BUFx8 into NAND2xp5 into INVx1.
module chain3 (in, out);
  input in;
  output out;
  wire n1, n2, n3;
  INVx1_ASAP7_75t_R s1 (.A(in), .Y(n1));
  BUFx8_ASAP7_75t_R s2 (.A(n1), .Y(n2));
  NAND2xp5_ASAP7_75t_L s3 (.A(n2), .B(1'b1), .Y(n3));
  INVx1_ASAP7_75t_R \end  (.A(n3), .Y(out));
endmodule
