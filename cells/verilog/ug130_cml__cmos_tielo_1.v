// ug130_cml__cmos_tielo_1 — behavioural model.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__cmos_tielo_1 (LO
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output LO;
  assign LO = 1'b0;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
