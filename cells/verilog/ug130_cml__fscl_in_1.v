// ug130_cml__fscl_in_1 — CMOS-to-FSCL input converter, behavioural model.
// A is a rail-to-rail CMOS input; X/X_N is the dual-rail FSCL pair: X = A, X_N = not A.
// VBN/VBP are the bias inputs from the bias-mirror cell (met2 straps).
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fscl_in_1 (X, X_N, A, VBN, VBP
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output X, X_N;
  input A;
  input VBN, VBP;
  assign X = A;
  assign X_N = ~A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
