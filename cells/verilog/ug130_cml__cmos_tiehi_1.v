// ug130_cml__cmos_tiehi_1 — behavioural model.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__cmos_tiehi_1 (HI
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output HI;
  assign HI = 1'b1;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
