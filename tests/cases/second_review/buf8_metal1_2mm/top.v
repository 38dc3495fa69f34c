// sg13g2_buf_8 driving 2 mm of Metal1 to an output port
module top (in, out);
  input in;
  output out;
  sg13g2_buf_8 u1 (.A(in), .X(out));
endmodule
