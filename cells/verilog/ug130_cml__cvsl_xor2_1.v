// ug130_cml__cvsl_xor2_1 — CVSL XOR/XNOR, behavioural model.
// Dual rail: X = A xor B, X_N = not X when both input pairs are complementary; an invalid input
// pair (A == A_N or B == B_N) gives X = X_N = 0, which is not a valid dual-rail output either.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__cvsl_xor2_1 (X, X_N, A, A_N, B, B_N
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output X, X_N;
  input A, A_N, B, B_N;
  assign X = (A & ~A_N & B_N & ~B) | (A_N & ~A & B & ~B_N);
  assign X_N = (A & ~A_N & B & ~B_N) | (A_N & ~A & B_N & ~B);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
