// ug130_cml__fscl_buf_1 — FSCL buffer/inverter, behavioural model.
// Dual rail: X = A, X_N = not A when the input pair is complementary; an invalid input pair
// (A == A_N) gives X = X_N = 0, which is not a valid dual-rail output either.
// VBN/VBP are the bias inputs from the bias-mirror cell (met2 straps).
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fscl_buf_1 (X, X_N, A, A_N, VBN, VBP
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output X, X_N;
  input A, A_N;
  input VBN, VBP;
  assign X = A & ~A_N;
  assign X_N = A_N & ~A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
