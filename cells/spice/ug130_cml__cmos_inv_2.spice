* CMOS inverter, drive 2 (two fingers) — hand-written schematic (LVS reference). Never derived from layout.
.subckt ug130_cml__cmos_inv_2 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
