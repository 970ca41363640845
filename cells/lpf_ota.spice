* Recycling folded-cascode OTA
.subckt lpf_ota vdd vss inp inn outp outn cmsense vcmsense vbn vbota

* tail, 19x the vbota reference for 190 uA
Xtail tail vbota vdd vdd sky130_fd_pr__pfet_01v8 w=152 l=1 nf=19 ad=23.2 as=23.2 pd=165.8 ps=165.8

* input pair, each side split 0.7 : 0.3 into a folding half and a recycling half
* lvt at L 0.5 and 0.34 uA/um, gm/Id near 15, which is close to the most the pfet gives
* before Id/W collapses. The bodies go to vdd: the body effect lifts the tail by about
* 0.13 V, so the recycling halves keep 0.37 V of Vsd above the mirror diodes at ss_cold.
Xinpa fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=208 l=0.5 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1
Xinpb dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=0.5 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48
Xinna fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=208 l=0.5 nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1
Xinnb dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=0.5 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48

* recycling mirrors, 1 : 3, crossed so the inp half adds to the outp fold
* These carry signal, so they are short lvt devices at gm/Id 13 and not 4 um sinks.
* At L 4 the mirror pole would fall near 25 MHz, far inside the integrator loop.
Xmirpd dp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xmirpo fp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
Xmirnd dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xmirno fn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* nmos cascodes, 24 uA at gm/Id 18, L 0.3 for a fold pole near 1 GHz
Xcasnp outp vcn fp vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xcasnn outn vcn fn vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* output sources, 2.5x the vbota reference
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

* output capacitors, 0.65 pF each
* They hold the integrator loop crossover near 240 MHz, where the mirror doublet and the
* fold pole leave at least 61 degrees. Smaller capacitors raise the open-loop bandwidth
* at the cost of that margin.
Xcxp outp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
Xcxn outn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* estimated wire
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_fp fp vss 10f
Cw_fn fn vss 10f
Cw_dp dp vss 10f
Cw_dn dn vss 10f
Cw_tail tail vss 15f
.ends lpf_ota
