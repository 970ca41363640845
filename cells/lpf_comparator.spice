* Calibration comparator
.subckt lpf_comparator vdd vss en clk inp inn refp refn out vbn vbp

* enable and clock gating, minimum logic
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMckp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMckp2 clkb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMckn1 clkb clk cknand vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMckn2 cknand en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local bias copies, held off while disabled
* small transmission gates, since the gates they feed draw no current
XMbpn vbp en vbpl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbpp vbp enb vbpl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbpoff vbpl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbnn vbn en vbnl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbnp vbn enb vbnl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbnoff vbnl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* long-channel tail reference, 10 uA
* The first-stage tails are mirrored at L 4 rather than from vbp, because at the
* 200 mV reference step their mismatch enters as a gain error between the pairs.
XMrefn vbtail vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrefp vbtail vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
* pull-up keeps the tails off while disabled
XMtailoff vbtail en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* difference pairs, 20 uA tails
* W.L 1024, because the tails' mismatch is a gain error between the pairs that the mean of
* the two searches does not cancel
XMt1 tail1 vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58
XMt2 tail2 vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58
* gm/Id 7 so the pairs stay linear at 200 mV, W.L 160 for 0.7 mV Vt match
XM1 prex inp tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 prey inn tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3 prey refp tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 prex refn tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 23 kOhm loads, 1.41 wide for 0.15 % match and low parasitic
* At ff_hot the input pair sits up to 0.19 V lower than the reference pair; with 31 kOhm it
* neared triode and its gain fell 2 % under the reference pair's.
XR1 prex vss vss sky130_fd_pr__res_high_po w=1.41 l=100
XR2 prey vss vss sky130_fd_pr__res_high_po w=1.41 l=100

* second gain stage, 20 uA from vbp, 2x the reference device
XMt3 tail3 vbpl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* gm/Id 14, W.L 40, offset against speed
XM5 amoa prey tail3 tail3 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6 amob prex tail3 tail3 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 40 kOhm loads, 0.4 V common mode
XR3 amoa vss vss sky130_fd_pr__res_high_po w=0.69 l=84
XR4 amob vss vss sky130_fd_pr__res_high_po w=0.69 l=84

* strongarm latch, evaluates while clk is high
XMlt ltail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W.L 4 for 4 mV latch offset, 0.7 mV at the input
XMla lpa amoa ltail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMlb lpb amob ltail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled pair, minimum length for regeneration speed
XMxpa lata latb lpa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxpb latb lata lpb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxna lata latb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxnb latb lata vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset switches, sized to clear the nodes within the low half-cycle
XMrsa lata clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrsb latb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrspa lpa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrspb lpb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch of nor gates, 2 um PMOS for the series stack
XMsp1 srq1 latb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp2 srq srqb srq1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn1 srq latb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsn2 srq srqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsp3 srqb1 lata vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp4 srqb srq srqb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn3 srqb lata vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsn4 srqb srq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output nor, low while disabled
XMop1 out1 srqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMop2 out enb out1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon1 out srqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMon2 out enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
Cw_prex prex vss 15f
Cw_prey prey vss 15f
Cw_amoa amoa vss 10f
Cw_amob amob vss 10f
Cw_lata lata vss 5f
Cw_latb latb vss 5f
Cw_vbpl vbpl vss 20f
Cw_vbtail vbtail vss 20f
Cw_clkb clkb vss 10f
.ends lpf_comparator
