// ug130_cml__fscl_mux2_1 — FSCL 2:1 mux (series gating): X = S ? A1 : A0, behavioural model.
// Dual rail: the function holds when every input pair is complementary; any invalid input pair
// (P == P_N) gives X = X_N = 0, which is not a valid dual-rail output either.
// VBN/VBP are the bias inputs from the bias-mirror cell (met2 straps).
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fscl_mux2_1 (X, X_N, A0, A0_N, A1, A1_N, S, S_N, VBN, VBP
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output X, X_N;
  input A0, A0_N, A1, A1_N, S, S_N;
  input VBN, VBP;
  assign X = (A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N) & (S ? A1 : A0);
  assign X_N = (A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N) & ~(S ? A1 : A0);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
