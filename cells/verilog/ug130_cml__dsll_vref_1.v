// ug130_cml__dsll_vref_1 — DSLL reference-voltage generator. No logic function: VBP (the FSCL
// PMOS source bias from ug130_cml__fscl_bias_1) feeds a PMOS source into a diode-connected replica
// of the DSLL clamp on a VDD/2 divider; VREF is the reference for the DSLL clamps' gates, on its
// met2 strap (analog, like a tie cell's output). Its test is the DC test of
// sim/extract/electrical.py (kind "vref"), not a switch-level function.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__dsll_vref_1 (VREF, VBP
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output VREF;   // reference voltage (analog)
  input VBP;     // PMOS source bias
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
