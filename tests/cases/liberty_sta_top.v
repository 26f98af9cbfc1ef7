// Structural netlist for the OpenSTA check of the Liberty files (tests/test_liberty.py): every
// ug130_cml row cell with a Liberty view.  CMOS chain a -> y, z and the ties; the FSCL cells in
// one chain from the converters (a, b; the latch clock from clk) through buf, and2, or2, xor2,
// mux2, facarry and the latch to the restorer (yq); every FSCL gate's VBN/VBP on the nets of ONE
// fscl_bias_1 (its reference node on port iref); CVSL inv -> xor2 from the pair c/c_n; DSLL inv
// from d/d_n with VREF from one dsll_vref_1 on the bias cell's VBP.  (tests/test_liberty.py adds fscl_fasum_1 when it has a
// Liberty view.)
module ug130_sta_top (a, b, clk, c, c_n, d, d_n, iref, y, z, hi, lo, yq, yc, yc_n, yd, yd_n);
  input a, b, clk, c, c_n, d, d_n, iref;
  output y, z, hi, lo, yq, yc, yc_n, yd, yd_n;
  wire n1, n2, n3;
  wire vbp, vref;
  wire f1, f1n, f2, f2n, g1, g1n, f3, f3n, f4, f4n, f5, f5n, f6, f6n, co, con, ck, ckn, q, qn, w, wn;
  ug130_cml__cmos_inv_1 u1 (.A(a), .Y(n1));
  ug130_cml__cmos_buf_1 u2 (.A(n1), .X(n2));
  ug130_cml__cmos_inv_2 u3 (.A(n2), .Y(n3));
  ug130_cml__cmos_buf_2 u4 (.A(n3), .X(y));
  ug130_cml__cmos_inv_1 u5 (.A(n3), .Y(z));
  ug130_cml__cmos_tiehi_1 t1 (.HI(hi));
  ug130_cml__cmos_tielo_1 t0 (.LO(lo));
  ug130_cml__fscl_bias_1 ub (.VBN(iref), .VBP(vbp));
  ug130_cml__fscl_in_1 f10 (.A(n2), .X(f1), .X_N(f1n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_in_1 f11 (.A(b), .X(g1), .X_N(g1n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_buf_1 f12 (.A(f1), .A_N(f1n), .X(f2), .X_N(f2n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_and2_1 f13 (.A(f2), .A_N(f2n), .B(g1), .B_N(g1n), .X(f3), .X_N(f3n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_or2_1 f14 (.A(f3), .A_N(f3n), .B(g1), .B_N(g1n), .X(f4), .X_N(f4n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_xor2_1 f15 (.A(f4), .A_N(f4n), .B(f2), .B_N(f2n), .X(f5), .X_N(f5n), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_mux2_1 f16 (.A0(f5), .A0_N(f5n), .A1(f3), .A1_N(f3n), .S(g1), .S_N(g1n), .X(f6), .X_N(f6n),
                              .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_facarry_1 f17 (.A(f6), .A_N(f6n), .B(f4), .B_N(f4n), .CI(f5), .CI_N(f5n), .CO(co), .CO_N(con),
                                 .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_in_1 f18 (.A(clk), .X(ck), .X_N(ckn), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_latch_1 f19 (.D(co), .D_N(con), .CLK(ck), .CLK_N(ckn), .Q(q), .Q_N(qn), .VBN(iref), .VBP(vbp));
  ug130_cml__fscl_out_1 f20 (.A(q), .A_N(qn), .Y(yq), .VBN(iref), .VBP(vbp));
  ug130_cml__cvsl_inv_1 c1 (.A(c), .A_N(c_n), .X(w), .X_N(wn));
  ug130_cml__cvsl_xor2_1 c2 (.A(w), .A_N(wn), .B(c), .B_N(c_n), .X(yc), .X_N(yc_n));
  ug130_cml__dsll_vref_1 d0 (.VBP(vbp), .VREF(vref));
  ug130_cml__dsll_inv_1 d1 (.A(d), .A_N(d_n), .VREF(vref), .X(yd), .X_N(yd_n));
endmodule
