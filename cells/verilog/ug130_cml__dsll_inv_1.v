// ug130_cml__dsll_inv_1 — DSLL inverter, behavioural model.
// Dual rail: X = not A, X_N = A when the input pair is complementary; an invalid input pair
// (A == A_N) gives X = X_N = 0, which is not a valid dual-rail output either.
// VREF is the clamp reference input (met2 strap), from a separate reference generator.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__dsll_inv_1 (X, X_N, A, A_N, VREF
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output X, X_N;
  input A, A_N;
  input VREF;
  assign X = A_N & ~A;
  assign X_N = A & ~A_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
