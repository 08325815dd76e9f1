module amvel_bridge (VDD,
    VDDH,
    VSS,
    clk,
    \cfg.mode ,
    lo,
    rst_n,
    d,
    q,
    qh,
    qtie);
 inout VDD;
 inout VDDH;
 inout VSS;
 input clk;
 input \cfg.mode ;
 output lo;
 input rst_n;
 input [2:0] d;
 output [2:0] q;
 output qh;
 output qtie;

 wire tie_hi;
 wire \u_bank.q[0] ;
 wire [1:0] \u_bank.next ;

 /* tie cell and feedthrough */
 sg13g2_tiehi \u_tie.t0  (.VDD(VDD),
    .VSS(VSS),
    .L_HI(tie_hi));
 sg13g2_buf_1 b0 (.A(tie_hi),
    .X(q[0]),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_inv_1 b1 (.A(\cfg.mode ),
    .Y(\u_bank.next [0]),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_dfrbp_1 \u_bank.r0  (.RESET_B(rst_n),
    .VSS(VSS),
    .VDD(VDD),
    .D(\u_bank.next [0]),
    .Q(\u_bank.q[0] ),
    .Q_N(),
    .CLK(clk));
 amvel_lsconv_1 u_shift (.A(\u_bank.q[0] ),
    .X(qh),
    .VDD(VDD),
    .VSS(VSS),
    .VDDH(VDDH));
 // a bare constant, which no tie cell drives
 assign lo = 1'b0;
 sg13g2_tielo t1 (.VDD(VDD),
    .VSS(VSS),
    .L_LO(qtie));
 assign q[1] = d[1];
 assign q[2] = d[2];
endmodule
