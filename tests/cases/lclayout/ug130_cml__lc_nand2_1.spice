* CMOS NAND2 laid out by lclayout — hand-written LVS reference (never derived from layout).
* No taps in the cell (separate tap cells): VNB / VPB are internal bulk nets, not ports.
.subckt ug130_cml__lc_nand2_1 A B Y VGND VPWR
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
