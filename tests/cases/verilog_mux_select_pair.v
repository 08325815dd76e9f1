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
    assign X = (A0 & SN) | (A1 & S);
endmodule
`endcelldefine
