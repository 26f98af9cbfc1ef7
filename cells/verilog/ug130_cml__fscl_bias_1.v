// ug130_cml__fscl_bias_1 — FSCL bias-mirror cell (replica bias). No logic function: the
// reference current enters on VBN (the reference diode's node); VBN and VBP are the bias
// voltages for the FSCL cells on the shared met2 straps. Its test is the DC test of
// sim/cells/mixed_dc.py (reports/cells_dc_mixed.md), not a switch-level function.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fscl_bias_1 (VBN, VBP
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  inout VBN;     // reference current in; bias voltage out
  output VBP;    // PMOS source bias
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
