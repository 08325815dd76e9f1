module empty (clk);
  input clk;
endmodule
