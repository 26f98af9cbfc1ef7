# Test technology for the relaxed check on a sky130_fd_sc_hd cell: only a relaxed poly spacing
# (0.25 um, the ug130_cml value) beside the kit's 0.21 um poly.2.
[library]
grid = 0.005
site = "unithd"

[cell]
site_width = 0.46
height = 2.72

[relaxed]
poly_space = 0.25
