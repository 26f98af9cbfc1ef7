// ug130_cml__decap_12 — no logic: rails, well and implants, and gate capacitors between the rails.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__decap_12 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
