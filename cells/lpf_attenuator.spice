* Seven-bit R-2R attenuator
.subckt lpf_attenuator in out dgnd c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b vdd vss

* Every resistor is one unit segment of 1.41 by 34.28 um (R, 8 kOhm), except the
* leg segments, which are shortened to 34.14 um so that two of them and a switch make 2R.
* The lvt NMOS 16/0.15 alone stays under 0.4 % of 2R at 0.35 V and ss_cold, where the
* PMOS half is off. The lvt PMOS 32/0.35 carries the gate above 0.7 V.

* ladder series resistors
Xrs0 n0 n1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrs1 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrs2 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrs3 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrs4 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrs5 n5 out vss sky130_fd_pr__res_high_po w=1.41 l=34.28

* termination leg with an always-on dummy switch
Xrt0 n0 t_mid vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xrt1 t_mid t_sw vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xstn t_sw vdd dgnd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstp t_sw vss dgnd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bit 0 leg
Xrl0a n0 l0_mid vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xrl0b l0_mid l0_sw vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xsa0n l0_sw c0 in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsa0p l0_sw c0b in vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsg0n l0_sw c0b dgnd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsg0p l0_sw c0 dgnd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bit 1 leg
Xrl1a n1 l1_mid vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xrl1b l1_mid l1_sw vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xsa1n l1_sw c1 in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsa1p l1_sw c1b in vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsg1n l1_sw c1b dgnd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsg1p l1_sw c1 dgnd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bit 2 leg
Xrl2a n2 l2_mid vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xrl2b l2_mid l2_sw vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xsa2n l2_sw c2 in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsa2p l2_sw c2b in vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsg2n l2_sw c2b dgnd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsg2p l2_sw c2 dgnd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bit 3 leg
Xrl3a n3 l3_mid vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xrl3b l3_mid l3_sw vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xsa3n l3_sw c3 in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsa3p l3_sw c3b in vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsg3n l3_sw c3b dgnd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsg3p l3_sw c3 dgnd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bit 4 leg
Xrl4a n4 l4_mid vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xrl4b l4_mid l4_sw vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xsa4n l4_sw c4 in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsa4p l4_sw c4b in vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsg4n l4_sw c4b dgnd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsg4p l4_sw c4 dgnd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bit 5 leg
Xrl5a n5 l5_mid vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xrl5b l5_mid l5_sw vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xsa5n l5_sw c5 in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsa5p l5_sw c5b in vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsg5n l5_sw c5b dgnd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsg5p l5_sw c5 dgnd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bit 6 leg
Xrl6a out l6_mid vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xrl6b l6_mid l6_sw vss sky130_fd_pr__res_high_po w=1.41 l=34.14
Xsa6n l6_sw c6 in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsa6p l6_sw c6b in vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsg6n l6_sw c6b dgnd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsg6p l6_sw c6 dgnd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* fixed divider of 0.9, R/0.9 = R + R/9 from in and 10R to dgnd
Xrd_in in d_mid vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_p0 d_mid out vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_p1 d_mid out vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_p2 d_mid out vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_p3 d_mid out vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_p4 d_mid out vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_p5 d_mid out vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_p6 d_mid out vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_p7 d_mid out vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_p8 d_mid out vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_g0 out d_low0 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_g1 d_low0 d_low1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_g2 d_low1 d_low2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_g3 d_low2 d_low3 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_g4 d_low3 d_low4 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_g5 d_low4 d_low5 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_g6 d_low5 d_low6 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_g7 d_low6 d_low7 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_g8 d_low7 d_low8 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
Xrd_g9 d_low8 dgnd vss sky130_fd_pr__res_high_po w=1.41 l=34.28

* estimated wire
Cw_out out vss 20f
Cw_in in vss 20f
Cw_dgnd dgnd vss 20f
.ends lpf_attenuator
