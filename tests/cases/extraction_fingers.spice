* lpf_integrator as Magic extracts it, cut down: three fingers of one device (one drawn the
* other way round), a shorted dummy, a resistor dummy and two capacitors on one pair of nets
.subckt lpf_integrator vdd vss inp outp
X0 a inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=8 l=1
X1 tail inp a vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=4 as=1 ps=3 w=8 l=1
X2 a inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=8 l=1
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=1 ps=3 w=2 l=1
X4 a inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=4 l=1
X5 vss vss vss sky130_fd_pr__res_high_po_1p41 l=16
X6 outp a vss sky130_fd_pr__res_high_po_1p41 l=16
C0 outp a 1e-15
C1 a outp 2e-15
C2 a a 1e-15
.ends
