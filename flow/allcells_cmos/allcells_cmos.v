// allcells_cmos: every CMOS row cell of ug130_cml at least once (issue 7, CMOS part).
// Hand-written structural netlist, given to ORFS as the synthesised netlist (SYNTH_NETLIST_FILES).
// Taps (ug130_cml__tap_1) and fill (ug130_cml__fill_*) are placed by the flow; the decaps are
// instantiated here so that they are placed and checked like the other cells.
// Four chains inv_1 -> inv_2 -> buf_1 -> buf_2; chain 0's first node also fans out to chain 3's
// second stage and to output yx, so that one net has more than one load.
module allcells_cmos (a, y, hi, lo, yx);
  input  [3:0] a;
  output [3:0] y;
  output hi, lo, yx;
  wire [3:0] n1, n2, n3;

  ug130_cml__cmos_inv_1 u_inv1_0 (.A(a[0]), .Y(n1[0]));
  ug130_cml__cmos_inv_2 u_inv2_0 (.A(n1[0]), .Y(n2[0]));
  ug130_cml__cmos_buf_1 u_buf1_0 (.A(n2[0]), .X(n3[0]));
  ug130_cml__cmos_buf_2 u_buf2_0 (.A(n3[0]), .X(y[0]));

  ug130_cml__cmos_inv_1 u_inv1_1 (.A(a[1]), .Y(n1[1]));
  ug130_cml__cmos_inv_2 u_inv2_1 (.A(n1[1]), .Y(n2[1]));
  ug130_cml__cmos_buf_1 u_buf1_1 (.A(n2[1]), .X(n3[1]));
  ug130_cml__cmos_buf_2 u_buf2_1 (.A(n3[1]), .X(y[1]));

  ug130_cml__cmos_inv_1 u_inv1_2 (.A(a[2]), .Y(n1[2]));
  ug130_cml__cmos_inv_2 u_inv2_2 (.A(n1[2]), .Y(n2[2]));
  ug130_cml__cmos_buf_1 u_buf1_2 (.A(n2[2]), .X(n3[2]));
  ug130_cml__cmos_buf_2 u_buf2_2 (.A(n3[2]), .X(y[2]));

  ug130_cml__cmos_inv_1 u_inv1_3 (.A(a[3]), .Y(n1[3]));
  ug130_cml__cmos_inv_1 u_inv1_3x (.A(n1[0]), .Y(yx));
  ug130_cml__cmos_inv_2 u_inv2_3 (.A(n1[3]), .Y(n2[3]));
  ug130_cml__cmos_buf_1 u_buf1_3 (.A(n2[3]), .X(n3[3]));
  ug130_cml__cmos_buf_2 u_buf2_3 (.A(n3[3]), .X(y[3]));

  ug130_cml__cmos_tiehi_1 u_tiehi (.HI(hi));
  ug130_cml__cmos_tielo_1 u_tielo (.LO(lo));

  ug130_cml__decap_6  u_decap6_0 ();
  ug130_cml__decap_6  u_decap6_1 ();
  ug130_cml__decap_12 u_decap12_0 ();
endmodule
