* CMOS buffer, drive 2 (output stage two fingers) — hand-written schematic (LVS reference). Never derived from layout.
.subckt ug130_cml__cmos_buf_2 A X VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
