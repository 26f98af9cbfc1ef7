// ug130_cml__fscl_xor2_1 — FSCL XOR2/XNOR2 (X = A ^ B), behavioural model.
// Dual rail: every input pair must be complementary; if any pair is invalid (I == I_N) both
// outputs are 0, which is not a valid dual-rail output either.
// VBN/VBP are the bias inputs from the bias-mirror cell (met2 straps).
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fscl_xor2_1 (X, X_N, A, A_N, B, B_N, VBN, VBP
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output X, X_N;
  input A, A_N, B, B_N;
  input VBN, VBP;
  assign X = (A ^ A_N) & (B ^ B_N) & (A ^ B);
  assign X_N = (A ^ A_N) & (B ^ B_N) & ~(A ^ B);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
