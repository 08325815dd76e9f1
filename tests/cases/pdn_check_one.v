module one (a, x);
  input a;
  output x;
  amvel_lsconv_1 u_conv (.A(a), .X(x));
endmodule
