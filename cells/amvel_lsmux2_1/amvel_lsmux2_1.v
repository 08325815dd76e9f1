`timescale 1ns/1ps
`celldefine
module amvel_lsmux2_1 (
    input  A0,
    input  A1,
    input  S,
    input  SN,
    output X
`ifdef USE_POWER_PINS
  , inout  VDD
  , inout  VDDH
  , inout  VSS
`endif
);
    // X is unknown while S equals SN, so that the output event comes from the later of the
    // two selects through its own path. With equal data both cores agree, or NODE_B floats at
    // the level they left, so X keeps that level and does not pulse.
    wire selected = S !== SN;
    assign X = selected ? (S ? A1 : A0) : (A0 === A1) ? A0 : 1'bx;
endmodule
`endcelldefine
