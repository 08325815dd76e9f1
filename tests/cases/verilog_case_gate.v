`timescale 1ns/1ps
`celldefine
module case_gate (A, ENB, S, X
`ifdef USE_POWER_PINS
    , VDD, VDDH, VSS
`endif
);
    input A;
    input ENB, S;  // controls
    output X;
`ifdef USE_POWER_PINS
    inout VDD;
    inout VDDH;
    inout VSS;
`endif

    /* output pin: X */
    assign X = (A & !ENB) ^ S;
endmodule
`endcelldefine
