module amvel_bridge (VDD,
    VSS,
    clk,
    rst_n,
    d,
    q);
 inout VDD;
 inout VSS;
 input clk;
 input rst_n;
 input [1:0] d;
 output q;


 sg13g2_dfrbp_1 \u_bank.r0  (.RESET_B(rst_n),
    .VSS(VSS),
    .VDD(VDD),
    .D(d[0]),
    .Q(),
    .CLK(clk));
 sg13g2_buf_1 u_buf (.A(d[1]),
    .X(q),
    .VSS(VSS));
endmodule
