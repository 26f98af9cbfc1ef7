// ug130_cml__fscl_or2_1 — FSCL OR/NOR (series gating): X = A | B, X_N = ~(A | B), behavioural model.
// Dual rail: the function holds when every input pair is complementary; any invalid input pair
// (P == P_N) gives X = X_N = 0, which is not a valid dual-rail output either.
// VBN/VBP are the bias inputs from the bias-mirror cell (met2 straps).
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fscl_or2_1 (X, X_N, A, A_N, B, B_N, VBN, VBP
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output X, X_N;
  input A, A_N, B, B_N;
  input VBN, VBP;
  assign X = (A ^ A_N) & (B ^ B_N) & (A | B);
  assign X_N = (A ^ A_N) & (B ^ B_N) & ~(A | B);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
