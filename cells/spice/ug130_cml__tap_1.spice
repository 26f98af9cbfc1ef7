* tap: substrate tap on VGND, well tap on VPWR — hand-written schematic (LVS reference). Never derived from layout.
.subckt ug130_cml__tap_1 VGND VPWR
.ends
