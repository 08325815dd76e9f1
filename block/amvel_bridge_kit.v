// amvel_bridge with kit cells of the same function in place of the interface cells, all at 1.2 V,
// to compare what the interface cells cost the placer and router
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

    wire en_hv, s_hv;

    // u_gate's controls, and the mux selects, each buffered on its own; ENB, EN_MUX and SN have no kit counterpart
    sg13g2_buf_1 u_lift_en (.A(parked), .X(en_hv));
    sg13g2_buf_1 u_lift_s (.A(select), .X(s_hv));

    // data paths
    sg13g2_buf_1 u_conv (.A(data[0]), .X(q_conv));

    // parked holds X high, as amvel_lsgate_1 does
    sg13g2_or2_1 u_gate (.A(data[1]), .B(en_hv), .X(q_gate));

    sg13g2_mux2_1 u_mux (.A0(data[2]), .A1(data[3]), .S(s_hv), .X(q_mux));

    assign q_park = en_hv;
    assign q_sel = s_hv;

endmodule
