`timescale 1ns/1ps
`celldefine
module amvel_lsconv_1 (
    input  A,
    output X
`ifdef USE_POWER_PINS
  , inout  VDD
  , inout  VDDH
  , inout  VSS
`endif
);
    buf (X, A);
endmodule
`endcelldefine
