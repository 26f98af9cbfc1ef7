// adder8: the thesis's 8-bit FSCL carry-ripple adder (Section 4.7), hand-written structural netlist
// given to ORFS as the synthesised netlist.  Per bit i one fscl_facarry_1 (carry half) and one
// fscl_fasum_1 (sum half), both on the dual-rail nets fa/fa_n, fb/fb_n and the ripple carry
// fc[i]/fc_n[i]; fc[0]/fc_n[0] is CI converted.  (Internal nets never differ from a port only by
// case: netgen folds case and would join A[0] and a[0].)  fscl_in_1 converts every CMOS input bit
// (A, B, CI) to
// FSCL; fscl_out_1 restores S[7:0] and CO to CMOS.  One fscl_bias_1 biases every FSCL cell: its
// VBN pin takes the reference current from the top-level port IREF and is the VBN net of every
// FSCL cell (met2 straps); vbp is its VBP output.  Neither is a supply.
module adder8 (A, B, CI, IREF, S, CO);
  input  [7:0] A, B;
  input  CI;
  inout  IREF;
  output [7:0] S;
  output CO;

  wire vbp;
  wire [7:0] fa, fa_n, fb, fb_n, fs, fs_n;
  wire [8:0] fc, fc_n;   // fc[i]: carry into bit i (fc[0] = CI), fc[8]: carry out

  ug130_cml__fscl_bias_1 u_bias (.VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_ci (.A(CI), .X(fc[0]), .X_N(fc_n[0]), .VBN(IREF), .VBP(vbp));

  // bit 0
  ug130_cml__fscl_in_1 u_in_a0 (.A(A[0]), .X(fa[0]), .X_N(fa_n[0]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_b0 (.A(B[0]), .X(fb[0]), .X_N(fb_n[0]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_facarry_1 u_carry0 (.A(fa[0]), .A_N(fa_n[0]), .B(fb[0]), .B_N(fb_n[0]),
      .CI(fc[0]), .CI_N(fc_n[0]), .CO(fc[1]), .CO_N(fc_n[1]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_fasum_1 u_sum0 (.A(fa[0]), .A_N(fa_n[0]), .B(fb[0]), .B_N(fb_n[0]),
      .CI(fc[0]), .CI_N(fc_n[0]), .S(fs[0]), .S_N(fs_n[0]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_s0 (.A(fs[0]), .A_N(fs_n[0]), .Y(S[0]), .VBN(IREF), .VBP(vbp));

  // bit 1
  ug130_cml__fscl_in_1 u_in_a1 (.A(A[1]), .X(fa[1]), .X_N(fa_n[1]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_b1 (.A(B[1]), .X(fb[1]), .X_N(fb_n[1]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_facarry_1 u_carry1 (.A(fa[1]), .A_N(fa_n[1]), .B(fb[1]), .B_N(fb_n[1]),
      .CI(fc[1]), .CI_N(fc_n[1]), .CO(fc[2]), .CO_N(fc_n[2]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_fasum_1 u_sum1 (.A(fa[1]), .A_N(fa_n[1]), .B(fb[1]), .B_N(fb_n[1]),
      .CI(fc[1]), .CI_N(fc_n[1]), .S(fs[1]), .S_N(fs_n[1]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_s1 (.A(fs[1]), .A_N(fs_n[1]), .Y(S[1]), .VBN(IREF), .VBP(vbp));

  // bit 2
  ug130_cml__fscl_in_1 u_in_a2 (.A(A[2]), .X(fa[2]), .X_N(fa_n[2]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_b2 (.A(B[2]), .X(fb[2]), .X_N(fb_n[2]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_facarry_1 u_carry2 (.A(fa[2]), .A_N(fa_n[2]), .B(fb[2]), .B_N(fb_n[2]),
      .CI(fc[2]), .CI_N(fc_n[2]), .CO(fc[3]), .CO_N(fc_n[3]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_fasum_1 u_sum2 (.A(fa[2]), .A_N(fa_n[2]), .B(fb[2]), .B_N(fb_n[2]),
      .CI(fc[2]), .CI_N(fc_n[2]), .S(fs[2]), .S_N(fs_n[2]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_s2 (.A(fs[2]), .A_N(fs_n[2]), .Y(S[2]), .VBN(IREF), .VBP(vbp));

  // bit 3
  ug130_cml__fscl_in_1 u_in_a3 (.A(A[3]), .X(fa[3]), .X_N(fa_n[3]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_b3 (.A(B[3]), .X(fb[3]), .X_N(fb_n[3]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_facarry_1 u_carry3 (.A(fa[3]), .A_N(fa_n[3]), .B(fb[3]), .B_N(fb_n[3]),
      .CI(fc[3]), .CI_N(fc_n[3]), .CO(fc[4]), .CO_N(fc_n[4]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_fasum_1 u_sum3 (.A(fa[3]), .A_N(fa_n[3]), .B(fb[3]), .B_N(fb_n[3]),
      .CI(fc[3]), .CI_N(fc_n[3]), .S(fs[3]), .S_N(fs_n[3]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_s3 (.A(fs[3]), .A_N(fs_n[3]), .Y(S[3]), .VBN(IREF), .VBP(vbp));

  // bit 4
  ug130_cml__fscl_in_1 u_in_a4 (.A(A[4]), .X(fa[4]), .X_N(fa_n[4]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_b4 (.A(B[4]), .X(fb[4]), .X_N(fb_n[4]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_facarry_1 u_carry4 (.A(fa[4]), .A_N(fa_n[4]), .B(fb[4]), .B_N(fb_n[4]),
      .CI(fc[4]), .CI_N(fc_n[4]), .CO(fc[5]), .CO_N(fc_n[5]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_fasum_1 u_sum4 (.A(fa[4]), .A_N(fa_n[4]), .B(fb[4]), .B_N(fb_n[4]),
      .CI(fc[4]), .CI_N(fc_n[4]), .S(fs[4]), .S_N(fs_n[4]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_s4 (.A(fs[4]), .A_N(fs_n[4]), .Y(S[4]), .VBN(IREF), .VBP(vbp));

  // bit 5
  ug130_cml__fscl_in_1 u_in_a5 (.A(A[5]), .X(fa[5]), .X_N(fa_n[5]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_b5 (.A(B[5]), .X(fb[5]), .X_N(fb_n[5]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_facarry_1 u_carry5 (.A(fa[5]), .A_N(fa_n[5]), .B(fb[5]), .B_N(fb_n[5]),
      .CI(fc[5]), .CI_N(fc_n[5]), .CO(fc[6]), .CO_N(fc_n[6]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_fasum_1 u_sum5 (.A(fa[5]), .A_N(fa_n[5]), .B(fb[5]), .B_N(fb_n[5]),
      .CI(fc[5]), .CI_N(fc_n[5]), .S(fs[5]), .S_N(fs_n[5]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_s5 (.A(fs[5]), .A_N(fs_n[5]), .Y(S[5]), .VBN(IREF), .VBP(vbp));

  // bit 6
  ug130_cml__fscl_in_1 u_in_a6 (.A(A[6]), .X(fa[6]), .X_N(fa_n[6]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_b6 (.A(B[6]), .X(fb[6]), .X_N(fb_n[6]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_facarry_1 u_carry6 (.A(fa[6]), .A_N(fa_n[6]), .B(fb[6]), .B_N(fb_n[6]),
      .CI(fc[6]), .CI_N(fc_n[6]), .CO(fc[7]), .CO_N(fc_n[7]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_fasum_1 u_sum6 (.A(fa[6]), .A_N(fa_n[6]), .B(fb[6]), .B_N(fb_n[6]),
      .CI(fc[6]), .CI_N(fc_n[6]), .S(fs[6]), .S_N(fs_n[6]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_s6 (.A(fs[6]), .A_N(fs_n[6]), .Y(S[6]), .VBN(IREF), .VBP(vbp));

  // bit 7
  ug130_cml__fscl_in_1 u_in_a7 (.A(A[7]), .X(fa[7]), .X_N(fa_n[7]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_b7 (.A(B[7]), .X(fb[7]), .X_N(fb_n[7]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_facarry_1 u_carry7 (.A(fa[7]), .A_N(fa_n[7]), .B(fb[7]), .B_N(fb_n[7]),
      .CI(fc[7]), .CI_N(fc_n[7]), .CO(fc[8]), .CO_N(fc_n[8]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_fasum_1 u_sum7 (.A(fa[7]), .A_N(fa_n[7]), .B(fb[7]), .B_N(fb_n[7]),
      .CI(fc[7]), .CI_N(fc_n[7]), .S(fs[7]), .S_N(fs_n[7]), .VBN(IREF), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_s7 (.A(fs[7]), .A_N(fs_n[7]), .Y(S[7]), .VBN(IREF), .VBP(vbp));

  ug130_cml__fscl_out_1 u_out_co (.A(fc[8]), .A_N(fc_n[8]), .Y(CO), .VBN(IREF), .VBP(vbp));
endmodule
