// Escaped names run to the next white space and may hold brackets, dots, slashes and keywords
module \top.esc (\in[0] , out);
 input \in[0] ;
 output out;
 wire \dpath.a_lt_b$in1[9] ;
 wire \n(1) ;

 BUFx2_ASAP7_75t_R \u1/buf  (.A(\in[0] ), .Y(\dpath.a_lt_b$in1[9] ));
 INVx1_ASAP7_75t_R \end  (.A(\dpath.a_lt_b$in1[9] ),.Y(\n(1) ));
 INVx1_ASAP7_75t_R \module  (.A(\n(1) ), .Y(out));
endmodule
