// ug130_cml__fill_8 — no logic: rails, well and implantsfill_8.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fill_8 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
