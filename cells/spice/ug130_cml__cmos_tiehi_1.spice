* tie-high: diode-connected NMOS holds lo_int low, PMOS drives HI — hand-written schematic (LVS reference). Never derived from layout.
.subckt ug130_cml__cmos_tiehi_1 HI VGND VNB VPB VPWR
XMN lo_int lo_int VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP HI lo_int VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
