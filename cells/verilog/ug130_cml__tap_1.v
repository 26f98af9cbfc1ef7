// ug130_cml__tap_1 — well and substrate tap: no logic.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__tap_1 (
`ifdef USE_POWER_PINS
  VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND;
`endif
endmodule
`default_nettype wire
