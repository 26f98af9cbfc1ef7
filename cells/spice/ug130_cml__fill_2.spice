* fill, 2 site(s): rails, well and implants only — hand-written schematic (LVS reference). Never derived from layout.
.subckt ug130_cml__fill_2 VGND VNB VPB VPWR
.ends
