`timescale 1ns/1ps
`celldefine
module case_gate (A, ENB, S, Y
`ifdef USE_POWER_PINS
    , VDD, VDDH, VSS
`endif
);
    input A, ENB, S;
    output Y;
`ifdef USE_POWER_PINS
    inout VDD, VDDH, VSS;
`endif

    assign Y = (A & !ENB) ^ S;
endmodule
`endcelldefine
