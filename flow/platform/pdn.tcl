# ug130_cml power grid on sky130hs: VPWR/VGND on the cells' met1 rails (followpins), met4/met5
# straps as the platform's pdn.tcl.  VPB joins VPWR and VNB joins VGND (the wells are tied by
# ug130_cml__tap_1) in global_connect.tcl.
source [file join [file dirname [info script]] global_connect.tcl]

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {6.66} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
