module amvel_bridge (VDD,
    VDDH,
    VSS,
    clk,
    rst_n,
    d,
    qh,
    qh_tied);
 inout VDD;
 inout VDDH;
 inout VSS;
 input clk;
 input rst_n;
 input [1:0] d;
 output qh;
 output qh_tied;

 wire \u_bank.q[0] ;

 sg13g2_dfrbp_1 \u_bank.r0  (.RESET_B(rst_n),
    .VSS(VSS),
    .VDD(VDD),
    .D(d[0]),
    .Q(\u_bank.q[0] ),
    .CLK(clk));
 amvel_lsconv_1 u_shift (.A(\u_bank.q[0] ),
    .X(qh),
    .VDD(VDD),
    .VSS(VSS),
    .VDDH(VDDH));
 assign qh_tied = 1'b1;
endmodule
