# ug130_cml supply connections: VPB joins VPWR and VNB joins VGND (the wells are tied by
# ug130_cml__tap_1).  Bias pins (VBN, VBP, VREF) are signal nets and never match these patterns.
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
