// ug130_cml__fscl_latch_1 — FSCL D latch (series gating), behavioural model.
// Transparent while CLK = 1 (Q = D, Q_N = ~D), holds while CLK = 0.  Dual rail: an invalid
// clock or data pair (P == P_N) while it matters gives Q = Q_N = 0 (not a valid output).
// VBN/VBP are the bias inputs from the bias-mirror cell (met2 straps).
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fscl_latch_1 (Q, Q_N, D, D_N, CLK, CLK_N, VBN, VBP
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Q, Q_N;
  input D, D_N, CLK, CLK_N;
  input VBN, VBP;
  reg q;
  wire clk_ok = CLK ^ CLK_N;
  wire d_ok = D ^ D_N;
  wire ok = clk_ok & (CLK_N | d_ok);
  initial q = 1'b0;
  always @*
    if (CLK & ~CLK_N)
      q = D;
  assign Q = ok & q;
  assign Q_N = ok & ~q;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
