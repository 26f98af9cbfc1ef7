// ug130_cml__fscl_out_1 — FSCL-to-CMOS restorer, behavioural model.
// A/A_N is a dual-rail FSCL pair; Y is a rail-to-rail CMOS output: Y = A when the pair is
// complementary (an invalid pair A == A_N gives 0 here; the circuit then sits at an
// undefined analogue level). VBN biases the amplifier's tail; VBP only passes through.
`timescale 1ns/1ps
`default_nettype none
module ug130_cml__fscl_out_1 (Y, A, A_N, VBN, VBP
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A, A_N;
  input VBN, VBP;
  assign Y = A & ~A_N;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`default_nettype wire
