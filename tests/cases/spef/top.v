// Two sg13g2_buf_8 in a row; net mid also leaves the design through output port mid
module top (in, mid, out);
  input in;
  output mid;
  output out;
  sg13g2_buf_8 u1 (.A(in), .X(mid));
  sg13g2_buf_8 u2 (.A(mid), .X(out));
endmodule
