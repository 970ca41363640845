* Filter bias and references
.subckt lpf_bias vdd vss en code2 code3 code4 code5 code6 vbn vbp vbota vcmref vcmsense ready

* enable inverter, minimum logic
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier core, 10 uA a branch
* The NMOS pair runs near weak inversion (gm/Id 20), so the current goes as T/R and
* resistor-loaded stages elsewhere see a drop that tracks temperature only.
* PMOS mirror is the vbp convention device itself
XMp1 ncore vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.3 uA/um at L 2 from the table
XMn1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* four units, K = 4
XMn2a vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMn2b vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMn2c vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMn2d vbp ncore nsrc vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* sets 10 uA at tt
XRs nsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=21

* vbn reference branch, the convention devices at 10 uA
XMp3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* disable switches, small because they carry no current when on
XMoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffc ncore enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* A weak pull-up holds kick high until the core mirror copy pulls it down, so the
* zero-current state always sees a sink on vbp.
XMsup1 kickup enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.68 ps=1.68
XMsup2 kick enb kickup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.68 ps=1.68
* core copy at 1/4 of the diode sinks about 2.5 uA, several times the pull-up
XMsus kick ncore vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsuo kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsuk vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode reference divider, 4 : 5 units of 160 kOhm
* wide switch so its on-resistance is 0.1 % of the string
XMdiv divtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRd1 divtop div1 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRd2 div1 div2 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRd3 div2 div3 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRd4 div3 vcmref vss sky130_fd_pr__res_high_po w=0.69 l=340
XRd5 vcmref div5 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRd6 div5 div6 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRd7 div6 div7 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRd8 div7 div8 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRd9 div8 vss vss sky130_fd_pr__res_high_po w=0.69 l=340

* ripple filter, 1 us with the divider's 356 kOhm, four units of the 37 um square
XCcm1 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
XCcm2 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
XCcm3 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
XCcm4 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* settling threshold, 4.1 : 4.9 units, 2 % under vcmref
* This divider carries no capacitor, so the threshold is up long before vcmref.
XMtap taptop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRt1 taptop tap1 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRt2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRt3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRt4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRt5 tap4 vtap vss sky130_fd_pr__res_high_po w=0.69 l=34
XRt6 vtap tap6 vss sky130_fd_pr__res_high_po w=0.69 l=306
XRt7 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRt8 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRt9 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=340
XRt10 tap9 vss vss sky130_fd_pr__res_high_po w=0.69 l=340

* common-mode sense follower
* A quarter of the filter followers' lvt device (36/0.5) and native cascode at a quarter of
* their feed current, so vcmsense sits one follower Vgs below vcmref at the same Vds. It must
* follow the filter follower's width: with 6/0.5 against a 36/0.5 follower the OTA outputs
* sat 15 mV low and left the 0.85 V start-up window at ss_cold. It drives only CMFB
* gates, so it needs no shunt loop, and it saves the 67 uA of a whole lpf_follower.
XMsense sensemid vcmref vcmsense vcmsense sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMsensecas vdd vcmref sensemid vss sky130_fd_pr__nfet_03v3_nvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4.2 uA, the vbn convention device at 1.7/4
XMsensesink vcmsense vbn vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98
* p-well to deep n-well junction of a 6 by 13 um p-well, as in lpf_follower
Cwell_sense vcmsense vdd 44f

* bias current check, 1.25 uA copy against 1.2 MOhm
XMbc biasok vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRbc1 biasok bcmid vss sky130_fd_pr__res_high_po w=0.35 l=646
XRbc2 bcmid vss vss sky130_fd_pr__res_high_po w=0.35 l=646

* settling check, vcmref against the low tap
* tail at 1/4 of the vbn reference
XMct ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W.L 8 keeps the offset well under the 20 mV window
XMc1 cdiode vcmref ctail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 cmpout vtap ctail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load, L 1 for gain
XMc3 cdiode cdiode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc4 cmpout cdiode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcoff cmpout enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ready gate, nor of the inverted checks and enb, 3 um PMOS for the series stack
XMi1p biasbad biasok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n biasbad biasok vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi2p cmpbad cmpout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n cmpbad cmpout vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg1p gate1 biasbad vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMg2p gate2 cmpbad gate1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMg3p ready enb gate2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMg1n ready biasbad vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg2n ready cmpbad vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg3n ready enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OTA reference, scaled by code[6:2]
* A base of 24 units and five binary copies of one unit each step. Every unit is one 0.5/16
* finger, so the copies keep their ratio at every corner, and every branch has the same
* series switch. A base of 29 would make the reference go exactly as alpha, but the OTA then
* reaches 19 % more bandwidth at ff_hot, code 14, than at ss_cold, code 103. A base under 29
* makes the reference rise faster than alpha, which evens the corners out to within 10 %.
* With 22 the extracted integrator reached only 29.995 MHz at ss, 1.62 V, -40 C with low
* R and C, where calibration lands at code 13.
XMota_base obase vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=16 nf=24 ad=1.74 as=1.885 pd=18.96 ps=20.54
XMota_c2 oc2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMota_c3 oc3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMota_c4 oc4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
XMota_c5 oc5 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=8 ad=0.58 as=0.725 pd=6.32 ps=7.9
XMota_c6 oc6 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22
XMota_sbase vbota en obase vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMota_s2 vbota code2 oc2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMota_s3 vbota code3 oc3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMota_s4 vbota code4 oc4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMota_s5 vbota code5 oc5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMota_s6 vbota code6 oc6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference diode, 10.2 uA at tt and code 62 with a base of 22 units, 5 % more with 24
XMota_p vbota vbota vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMota_off vbota en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_vbota vbota vss 30f
Cw_vbp vbp vss 30f
Cw_vbn vbn vss 30f
Cw_ncore ncore vss 10f
Cw_kick kick vss 5f
Cw_vcmref vcmref vss 20f
Cw_vtap vtap vss 10f
Cw_cmpout cmpout vss 5f
.ends lpf_bias
