// Small structural netlist for the OpenSTA check (tests/test_liberty.py): every ug130_cml row
// cell that has logic, in one clocked-path-free chain from input a to outputs y, z and the ties.
module ug130_sta_top (a, y, z, hi, lo);
  input a;
  output y, z, hi, lo;
  wire n1, n2, n3;
  ug130_cml__cmos_inv_1 u1 (.A(a), .Y(n1));
  ug130_cml__cmos_buf_1 u2 (.A(n1), .X(n2));
  ug130_cml__cmos_inv_2 u3 (.A(n2), .Y(n3));
  ug130_cml__cmos_buf_2 u4 (.A(n3), .X(y));
  ug130_cml__cmos_inv_1 u5 (.A(n3), .Y(z));
  ug130_cml__cmos_tiehi_1 t1 (.HI(hi));
  ug130_cml__cmos_tielo_1 t0 (.LO(lo));
endmodule
