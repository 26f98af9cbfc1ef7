// hdfa8: the reference for the adder measurement (issue 7): an 8-bit carry-ripple chain of the kit's
// sky130_fd_sc_hd__fa_1, hand-written, placed and routed by ORFS on the stock sky130hd platform
// (run-time config only; flow/hdfa8/config.mk).  Not a ug130_cml block: it is measured beside
// adder8 (make measure), never signed off as ours.
module hdfa8 (A, B, CI, S, CO);
  input  [7:0] A, B;
  input  CI;
  output [7:0] S;
  output CO;
  wire [7:1] c;
  sky130_fd_sc_hd__fa_1 u_fa0 (.A(A[0]), .B(B[0]), .CIN(CI), .SUM(S[0]), .COUT(c[1]));
  sky130_fd_sc_hd__fa_1 u_fa1 (.A(A[1]), .B(B[1]), .CIN(c[1]), .SUM(S[1]), .COUT(c[2]));
  sky130_fd_sc_hd__fa_1 u_fa2 (.A(A[2]), .B(B[2]), .CIN(c[2]), .SUM(S[2]), .COUT(c[3]));
  sky130_fd_sc_hd__fa_1 u_fa3 (.A(A[3]), .B(B[3]), .CIN(c[3]), .SUM(S[3]), .COUT(c[4]));
  sky130_fd_sc_hd__fa_1 u_fa4 (.A(A[4]), .B(B[4]), .CIN(c[4]), .SUM(S[4]), .COUT(c[5]));
  sky130_fd_sc_hd__fa_1 u_fa5 (.A(A[5]), .B(B[5]), .CIN(c[5]), .SUM(S[5]), .COUT(c[6]));
  sky130_fd_sc_hd__fa_1 u_fa6 (.A(A[6]), .B(B[6]), .CIN(c[6]), .SUM(S[6]), .COUT(c[7]));
  sky130_fd_sc_hd__fa_1 u_fa7 (.A(A[7]), .B(B[7]), .CIN(c[7]), .SUM(S[7]), .COUT(CO));
endmodule
