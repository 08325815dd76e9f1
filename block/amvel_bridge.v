// core registers at 1.2 V drive the interface cells; every output port is at VDDH
module amvel_bridge (
    input        clk,
    input        rst_n,
    input  [3:0] d,
    input        park,
    input        sel,
    output       q_conv,
    output       q_gate,
    output       q_mux,
    output       q_park,
    output       q_sel
);

    wire [3:0] data;
    wire       parked, select;

    amvel_bridge_bank u_bank (
        .clk(clk), .rst_n(rst_n), .d(d), .park(park), .sel(sel),
        .data(data), .parked(parked), .select(select)
    );

    wire en_hv, enb_hv, en_mux_hv, s_hv, sn_hv;

    // u_gate's controls, and the mux selects, each lifted on its own; a parked u_gate holds X high
    amvel_lsconv_1 u_lift_en     (.A(parked),  .X(en_hv));
    amvel_lsconv_1 u_lift_enb    (.A(~parked), .X(enb_hv));
    amvel_lsconv_1 u_lift_en_mux (.A(parked),  .X(en_mux_hv));
    amvel_lsconv_1 u_lift_s      (.A(select),  .X(s_hv));
    amvel_lsconv_1 u_lift_sn     (.A(~select), .X(sn_hv));

    // data paths
    amvel_lsconv_1 u_conv (.A(data[0]), .X(q_conv));

    amvel_lsgate_1 u_gate (
        .A(data[1]), .EN(en_hv), .ENB(enb_hv), .EN_MUX(en_mux_hv), .X(q_gate)
    );

    amvel_lsmux2_1 u_mux (
        .A0(data[2]), .A1(data[3]), .S(s_hv), .SN(sn_hv), .X(q_mux)
    );

    assign q_park = en_hv;
    assign q_sel = s_hv;

endmodule
