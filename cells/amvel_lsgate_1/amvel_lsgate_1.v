`timescale 1ns/1ps
`celldefine
module amvel_lsgate_1 (
    input  A,
    input  EN,
    input  ENB,
    input  EN_MUX,
    output X
`ifdef USE_POWER_PINS
  , inout  VDD
  , inout  VDDH
  , inout  VSS
`endif
);
    // X is unknown while the controls are in neither row of Table I that is allowed at X,
    // so that the output event comes from the later control through its own path
    wire enabled = !EN && ENB && !EN_MUX;
    wire gated = EN && !ENB && EN_MUX;
    assign X = enabled ? A : gated ? 1'b1 : 1'bx;
endmodule
`endcelldefine
