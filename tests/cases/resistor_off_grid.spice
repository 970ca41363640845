* Resistor at a width the kit does not draw
.subckt off_grid a b vss
XRgood a mid vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRbad mid b vss sky130_fd_pr__res_high_po w=1 l=20
XCbig a vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends off_grid
