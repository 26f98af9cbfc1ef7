* tie-low: diode-connected PMOS holds hi_int high, NMOS drives LO — hand-written schematic (LVS reference). Never derived from layout.
.subckt ug130_cml__cmos_tielo_1 LO VGND VNB VPB VPWR
XMP hi_int hi_int VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN LO hi_int VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
