# Test technology: a stated li1 pin grid for sky130_fd_sc_hd cells (the hd li1 tracks of its tech LEF:
# x = 0.23 + 0.46 i, y = 0.17 + 0.34 j), used to check that the kit catches a pin pushed off its track.
[library]
grid = 0.005
site = "unithd"

[cell]
site_width = 0.46
height = 2.72

[pin_grid]
layer = "li1"
x_offset = 0.23
x_pitch = 0.46
y_offset = 0.17
y_pitch = 0.34
landing = 0.17
j_min = 1
j_max = 6
