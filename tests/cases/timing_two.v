module two (clk, a, b, x0, x1);
  input clk;
  input a;
  input b;
  output x0;
  output x1;
  amvel_lsconv_1 u_conv0 (.A(a), .X(x0));
  amvel_lsconv_1 u_conv1 (.A(b), .X(x1));
endmodule
