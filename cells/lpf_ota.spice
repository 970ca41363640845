* Recycling folded-cascode OTA
.subckt lpf_ota vdd vss inp inn outp outn cmsense vcmsense vbn vbota

* tail, 17.7x the vbota reference, 211 uA at tt and code 62
Xtail tail vbota vdd vdd sky130_fd_pr__pfet_01v8 w=152 l=1 nf=19 ad=23.2 as=23.2 pd=165.8 ps=165.8

* input pair, each side split 0.75 : 0.25 into a folding half and a recycling half
* lvt at L 1 and gm/Id near 15. Against L 0.5 this quarters the pair's flicker, and the
* folding half's output conductance on the folds falls to a third, so more of the signal
* current reaches the cascodes. The recycling half is 19 fingers and not 22, because at
* L 1 it takes its full share of the tail, and the mirrored current would then leave the
* common-mode sinks too little range.
* The bodies go to vdd: the body effect lifts the tail by about 0.13 V, so the recycling
* halves keep 0.37 V of Vsd above the mirror diodes at ss_cold.
Xinpa fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=424 l=1 nf=53 ad=62.64 as=62.64 pd=447.66 ps=447.66
Xinpb dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=152 l=1 nf=19 ad=23.2 as=23.2 pd=165.8 ps=165.8
Xinna fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=424 l=1 nf=53 ad=62.64 as=62.64 pd=447.66 ps=447.66
Xinnb dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=152 l=1 nf=19 ad=23.2 as=23.2 pd=165.8 ps=165.8

* recycling mirrors, 1 : 3, crossed so the inp half adds to the outp fold
* The diode's noise reaches the fold three times over, so each mirror device carries a
* 4.6 kOhm source resistor (three in parallel on the output) that drops 0.09 to 0.15 V.
* This roughly halves the mirror's noise current and suppresses its flicker. L 0.5 halves
* the gate load, which the resistor would otherwise turn into a mirror pole low enough to
* cost 3 % of the open-loop bandwidth. A longer resistor starves the recycling halves of
* Vsd at ss_cold, 85 C (0.22 V left here).
Xmirpd dp dp sdp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmirpo fp dp sfp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
Xmirnd dn dn sdn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmirno fn dn sfn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* mirror source resistors, one 16 um segment each
XRdp sdp vss vss sky130_fd_pr__res_high_po w=1.41 l=16
XRop1 sfp vss vss sky130_fd_pr__res_high_po w=1.41 l=16
XRop2 sfp vss vss sky130_fd_pr__res_high_po w=1.41 l=16
XRop3 sfp vss vss sky130_fd_pr__res_high_po w=1.41 l=16
XRdn sdn vss vss sky130_fd_pr__res_high_po w=1.41 l=16
XRon1 sfn vss vss sky130_fd_pr__res_high_po w=1.41 l=16
XRon2 sfn vss vss sky130_fd_pr__res_high_po w=1.41 l=16
XRon3 sfn vss vss sky130_fd_pr__res_high_po w=1.41 l=16

* nmos cascodes, 24 uA at gm/Id 18, L 0.3 for the fold pole
Xcasnp outp vcn fp vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xcasnn outn vcn fn vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* output sources, 2.3x the vbota reference
Xsrcp srcp vbota vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xsrcn srcn vbota vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* pmos cascodes, 1.2 uA/um
Xcaspp outp vcp srcp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xcaspn outn vcp srcn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* nmos cascode bias, 3 uA, puts the folds near 0.35 V
Xvcnsrc vcn vbota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcndio vcn vcn vcnlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xvcnbot vcnlow vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos cascode bias, 2 uA, leaves the output sources 0.22 V at ss_cold
Xvcpsnk vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvcpdio vcp vcp vcphigh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcptop vcphigh vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode sense amplifier, lvt pmos input for the 0.3 to 0.65 V follower level
* 6 uA tail, 0.6x the vbota reference, inputs near gm/Id 13 so that the common-mode
* loop crosses over below 15 MHz with 40 kOhm input resistors
Xcmtail cmtail vbota vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xcmsns cmsns cmsense cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmref cmref vcmsense cmtail cmtail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmsnsdio cmsns cmsns vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcmrefdio cmref cmref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode correction sinks on the folds, 7.5x the reference-side diode
* L is 2 rather than 4 so that the pole at cmref sits four times higher. The common-mode
* loop needs it with 40 kOhm input resistors, and the extra flicker costs 0.1 nV/rtHz.
Xcmfp fp cmref vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xcmfn fn cmref vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58

* output capacitors, 1.17 pF each behind a 1.2 kOhm zero resistor (tt, 85 C)
* The capacitors set the integrator loop crossover near 130 MHz at tt, below the fold pole,
* and cost 11 % of the open-loop bandwidth. The resistor puts a zero near 110 MHz (90 MHz at
* ss_cold, 150 MHz at ff_hot), which leads the phase at crossover and leaves 15 dB of gain
* margin. It lifts the worst loop at ff_hot, 85 C from 63 to 72 degrees against 1.46 pF alone.
XRzp outp zp vss sky130_fd_pr__res_high_po w=1.41 l=4
XRzn outn zn vss sky130_fd_pr__res_high_po w=1.41 l=4
Xcxp zp vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
Xcxn zn vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

.ends lpf_ota
