* decap, 6 sites: NMOS and PMOS gate capacitors, L=0.15 — hand-written schematic (LVS reference). Never derived from layout.
.subckt ug130_cml__decap_6 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
