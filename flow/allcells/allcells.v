// allcells: every row cell of ug130_cml at least once (issue 7).  Hand-written structural netlist,
// given to ORFS as the synthesised netlist (SYNTH_NETLIST_FILES).  Taps (tap_1) and fill
// (fill_1/2/4/8) are placed by the flow; the decaps are instantiated here.
// Differential nets are written as pairs (x / x_n) and every pair goes pin-to-pin (X -> A,
// X_N -> A_N).  One fscl_bias_1 biases every FSCL cell: its VBN pin takes the reference current
// from the top-level port iref and is the VBN net of every FSCL cell; vbp is its VBP output.
// Neither is a supply.  dsll_vref_1, fed by vbp, makes the DSLL reference vref.  Bias and
// reference nets are met2 straps in the cells.
//
//   CMOS a,b,c,d,clk -> fscl_in (CMOS -> FSCL) -> FSCL logic -> fscl_out (FSCL -> CMOS) -> y[*]
//   CMOS a, !a -> cvsl_inv -> cvsl_xor2 (with b, !b) -> dsll_inv -> cmos_buf -> yc, yc_n
module allcells (a, b, c, d, clk, iref, y, yc, yc_n, hi, lo);
  input  a, b, c, d, clk;
  inout  iref;           // reference current into fscl_bias_1 (VBN net)
  output [6:0] y;
  output yc, yc_n, hi, lo;

  wire vbp, vref;
  // CMOS front end
  wire a_n, a_b, b_n, b_b, c_b, d_b, k_b;
  ug130_cml__cmos_inv_1 u_inv1_a (.A(a), .Y(a_n));
  ug130_cml__cmos_inv_2 u_inv2_a (.A(a_n), .Y(a_b));
  ug130_cml__cmos_inv_1 u_inv1_b (.A(b), .Y(b_n));
  ug130_cml__cmos_inv_2 u_inv2_b (.A(b_n), .Y(b_b));
  ug130_cml__cmos_buf_1 u_buf1_c (.A(c), .X(c_b));
  ug130_cml__cmos_buf_2 u_buf2_d (.A(d), .X(d_b));
  ug130_cml__cmos_buf_1 u_buf1_k (.A(clk), .X(k_b));

  // bias
  ug130_cml__fscl_bias_1 u_bias (.VBN(iref), .VBP(vbp));
  ug130_cml__dsll_vref_1 u_vref (.VBP(vbp), .VREF(vref));

  // CMOS -> FSCL
  wire fa, fa_n, fb, fb_n, fc, fc_n, fd, fd_n, fk, fk_n;
  ug130_cml__fscl_in_1 u_in_a (.A(a_b), .X(fa), .X_N(fa_n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_b (.A(b_b), .X(fb), .X_N(fb_n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_c (.A(c_b), .X(fc), .X_N(fc_n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_d (.A(d_b), .X(fd), .X_N(fd_n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_in_1 u_in_k (.A(k_b), .X(fk), .X_N(fk_n), .VBN(iref), .VBP(vbp));

  // FSCL logic
  wire p, p_n, n1, n1_n, n2, n2_n, n3, n3_n, n4, n4_n, co, co_n, s, s_n, q, q_n;
  ug130_cml__fscl_buf_1 u_fbuf (.A(fa), .A_N(fa_n), .X(p), .X_N(p_n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_and2_1 u_and2 (.A(p), .A_N(p_n), .B(fb), .B_N(fb_n), .X(n1), .X_N(n1_n),
                                 .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_or2_1 u_or2 (.A(fa), .A_N(fa_n), .B(fc), .B_N(fc_n), .X(n2), .X_N(n2_n),
                               .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_xor2_1 u_xor2 (.A(n1), .A_N(n1_n), .B(n2), .B_N(n2_n), .X(n3), .X_N(n3_n),
                                 .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_mux2_1 u_mux2 (.A0(n3), .A0_N(n3_n), .A1(fd), .A1_N(fd_n), .S(fb), .S_N(fb_n),
                                 .X(n4), .X_N(n4_n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_facarry_1 u_facarry (.A(fa), .A_N(fa_n), .B(fb), .B_N(fb_n), .CI(fc), .CI_N(fc_n),
                                       .CO(co), .CO_N(co_n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_fasum_1 u_fasum (.A(fa), .A_N(fa_n), .B(fb), .B_N(fb_n), .CI(fc), .CI_N(fc_n),
                                   .S(s), .S_N(s_n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_latch_1 u_latch (.D(n4), .D_N(n4_n), .CLK(fk), .CLK_N(fk_n), .Q(q), .Q_N(q_n),
                                   .VBN(iref), .VBP(vbp));

  // FSCL -> CMOS
  ug130_cml__fscl_out_1 u_out_0 (.A(q), .A_N(q_n), .Y(y[0]), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_1 (.A(co), .A_N(co_n), .Y(y[1]), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_2 (.A(n3), .A_N(n3_n), .Y(y[2]), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_out_1 u_out_3 (.A(s), .A_N(s_n), .Y(y[3]), .VBN(iref), .VBP(vbp));

  ug130_cml__fscl_out_1 u_out_4 (.A(n4), .A_N(n4_n), .Y(y[6]), .VBN(iref), .VBP(vbp));

  // CVSL and DSLL on full-swing CMOS pairs
  wire v1, v1_n, v2, v2_n, w, w_n;
  ug130_cml__cvsl_inv_1 u_cvsl_inv (.A(a_b), .A_N(a_n), .X(v1), .X_N(v1_n));
  ug130_cml__cvsl_xor2_1 u_cvsl_xor2 (.A(v1), .A_N(v1_n), .B(b_b), .B_N(b_n), .X(v2), .X_N(v2_n));
  ug130_cml__dsll_inv_1 u_dsll_inv (.A(v2), .A_N(v2_n), .X(w), .X_N(w_n), .VREF(vref));
  ug130_cml__cmos_buf_2 u_buf2_w (.A(w), .X(yc));
  ug130_cml__cmos_inv_2 u_inv2_w (.A(w_n), .Y(yc_n));
  ug130_cml__cmos_inv_1 u_inv1_y4 (.A(v2), .Y(y[4]));
  ug130_cml__cmos_buf_1 u_buf1_y5 (.A(v1_n), .X(y[5]));

  ug130_cml__cmos_tiehi_1 u_tiehi (.HI(hi));
  ug130_cml__cmos_tielo_1 u_tielo (.LO(lo));

  ug130_cml__decap_6  u_decap6_0 ();
  ug130_cml__decap_12 u_decap12_0 ();
endmodule
