// ug130_cml__fill_2 — no logic: rails, well and implantsfill_2.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fill_2 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
