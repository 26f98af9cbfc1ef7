// ug130_cml__cmos_buf_1 — behavioural model.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__cmos_buf_1 (X, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output X;
  input A;
  assign X = A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
