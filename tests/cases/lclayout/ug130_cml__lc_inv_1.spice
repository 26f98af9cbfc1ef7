* CMOS inverter laid out by lclayout — hand-written LVS reference (never derived from layout).
* lclayout draws no taps (our template keeps taps in separate tap cells), so the bulk of each
* device is its own unlabeled well/substrate node here: VNB (p-substrate) and VPB (nwell) are
* internal nets, not ports.
.subckt ug130_cml__lc_inv_1 A Y VGND VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ends
