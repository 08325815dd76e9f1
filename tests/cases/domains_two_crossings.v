module amvel_bridge (VDD,
    VDDH,
    VSS,
    clk,
    en,
    en_mux,
    enb,
    rst_n,
    d,
    qh);
 inout VDD;
 inout VDDH;
 inout VSS;
 input clk;
 input en;
 input en_mux;
 input enb;
 input rst_n;
 input [1:0] d;
 output [1:0] qh;

 wire \u_bank.q[0] ;
 wire \u_bank.q[1] ;

 sg13g2_dfrbp_1 \u_bank.r0  (.RESET_B(rst_n),
    .VSS(VSS),
    .VDD(VDD),
    .D(d[0]),
    .Q(\u_bank.q[0] ),
    .CLK(clk));
 sg13g2_dfrbp_1 \u_bank.r1  (.RESET_B(rst_n),
    .VSS(VSS),
    .VDD(VDD),
    .D(d[1]),
    .Q(\u_bank.q[1] ),
    .CLK(clk));
 amvel_lsconv_1 u_shift (.A(\u_bank.q[0] ),
    .X(qh[0]),
    .VDD(VDD),
    .VSS(VSS),
    .VDDH(VDDH));
 amvel_lsgate_1 u_gate (.A(\u_bank.q[1] ),
    .EN(en),
    .ENB(enb),
    .EN_MUX(en_mux),
    .X(qh[1]),
    .VDD(VDD),
    .VSS(VSS),
    .VDDH(VDDH));
endmodule
