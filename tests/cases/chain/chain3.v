// Three stages in a chain: INVx1 into BUFx8 into MAJIxp5 into INVx1.
module chain3 (in, out);
  input in;
  output out;
  wire n1, n2, n3;
  INVx1_ASAP7_75t_R s1 (.A(in), .Y(n1));
  BUFx8_ASAP7_75t_R s2 (.A(n1), .Y(n2));
  MAJIxp5_ASAP7_75t_R s3 (.A(1'b0), .B(n2), .C(1'b1), .Y(n3));
  INVx1_ASAP7_75t_R \end  (.A(n3), .Y(out));
endmodule
