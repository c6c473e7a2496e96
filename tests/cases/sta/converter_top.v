// converter_top.v  a CMOS input port reaching A of cmos2ddpl_1, for the OpenSTA window test
module converter_top (a_in, clk, y, y_n);
  input a_in, clk;
  output y, y_n;
  cmos2ddpl_1 u0 (.A(a_in), .CLK(clk), .Y(y), .Y_N(y_n));
endmodule
