// ug130_cml__fscl_facarry_1 — FSCL full-adder carry half (CO = majority(A, B, CI)), behavioural model.
// Dual rail: every input pair must be complementary; if any pair is invalid (I == I_N) both
// outputs are 0, which is not a valid dual-rail output either.
// VBN/VBP are the bias inputs from the bias-mirror cell (met2 straps).
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fscl_facarry_1 (CO, CO_N, A, A_N, B, B_N, CI, CI_N, VBN, VBP
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output CO, CO_N;
  input A, A_N, B, B_N, CI, CI_N;
  input VBN, VBP;
  assign CO = (A ^ A_N) & (B ^ B_N) & (CI ^ CI_N) & ((A & B) | (A & CI) | (B & CI));
  assign CO_N = (A ^ A_N) & (B ^ B_N) & (CI ^ CI_N) & ~((A & B) | (A & CI) | (B & CI));
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
