* Calibration replica
.subckt lpf_replica vdd vss enable reset step negative strobe decision vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota

* control decode
Xinv_enable enable vss vss vdd vdd enableb sky130_fd_sc_hd__inv_1
Xinv_reset reset vss vss vdd vdd resetb sky130_fd_sc_hd__inv_1
Xinv_step step vss vss vdd vdd stepb sky130_fd_sc_hd__inv_1
Xinv_negative negative vss vss vdd vdd negativeb sky130_fd_sc_hd__inv_1
Xnor_up stepb negative vss vss vdd vdd up sky130_fd_sc_hd__nor2_1
Xnor_down stepb negativeb vss vss vdd vdd down sky130_fd_sc_hd__nor2_1
Xinv_up up vss vss vdd vdd upb sky130_fd_sc_hd__inv_1
Xinv_down down vss vss vdd vdd downb sky130_fd_sc_hd__inv_1

* local bias, pulled off while the replica is disabled
* pass gate, no dc current
XMbn_n vbn enable lvbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn_p vbn enableb lvbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sinks off
XMbn_off lvbn enableb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp_n vbp enable lvbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp_p vbp enableb lvbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sources off
XMbp_off lvbp enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbo_n vbota enable lvbota vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbo_p vbota enableb lvbota vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbo_off lvbota enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* step levels at 9/18, 10/18 and 11/18 of vdd, 10 uA while enabled
* A 0.2 V differential step keeps the low input follower out of its sink's triode region
* at ss_cold, where the 0.4 V step first used here clipped it.
* 1 % of the string
XMstring top enableb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRs1 top high vss sky130_fd_pr__res_high_po w=1 l=210
XRs2 high middle vss sky130_fd_pr__res_high_po w=1 l=30
XRs3 middle low vss sky130_fd_pr__res_high_po w=1 l=30
XRs4 low vss vss sky130_fd_pr__res_high_po w=1 l=270

* step selection, both sides from one edge
* tg into a gate, ron well under the string
XMpu_n high up gatep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpu_p high upb gatep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd_n low down gatep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd_p low downb gatep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm_n middle stepb gatep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpm_p middle step gatep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnu_n low up gaten vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnu_p low upb gaten vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnd_n high down gaten vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnd_p high downb gaten vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnm_n middle stepb gaten vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnm_p middle step gaten vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input buffer, the same cell as the filter input
Xinput vdd vss gatep gaten sourcep sourcen drivep driven sourcedgnd
+ code0 code1 code2 code3 code4 code5 code6 lvbn lvbp lpf_buffer

* input resistors and a dummy to load the attenuator as the filter does
* Lengths from scripts/size_filter.py: omega0 tau of 4.08 for a half-step balance after 12
* cycles, times the measured trim of 0.954; the dummy makes the load 7.8 kOhm, as in biquad A.
XRinp drivep an vss sky130_fd_pr__res_high_po w=1 l=124.07
XRinn driven ap vss sky130_fd_pr__res_high_po w=1 l=124.07
XRdip drivep sourcedgnd vss sky130_fd_pr__res_high_po w=1 l=11.26
XRdin driven sourcedgnd vss sky130_fd_pr__res_high_po w=1 l=11.26

* lossy integrator
Xintegrator vdd vss ap an bp bn outp outn attp attn dgnd dgnd vcmsense
+ code0 code1 code2 code3 code4 code5 code6 lvbn lvbp lvbota lpf_integrator
XRfp attp an vss sky130_fd_pr__res_high_po w=1 l=124.07
XRfn attn ap vss sky130_fd_pr__res_high_po w=1 l=124.07
XRdfp attp dgnd vss sky130_fd_pr__res_high_po w=1 l=11.26
XRdfn attn dgnd vss sky130_fd_pr__res_high_po w=1 l=11.26
XCp1 bp an sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCp2 bp an sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCp3 bp an sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCp4 bp an sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCn1 bn ap sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCn2 bn ap sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCn3 bn ap sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCn4 bn ap sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* reset shorts both sides, so each capacitor keeps its common-mode charge
* lvt and wide, because standard-Vt switches stayed off at ss_cold with the outputs at 0.9 V
* and the inputs at 0.3 V, and left 80 mV on the integrator between trials
XMro_n bp reset bn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMro_p bp resetb bn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMri_n ap reset an vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMri_p ap resetb an vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reference at half the step, from the input followers
XRrefa sourcep refp vss sky130_fd_pr__res_high_po w=1 l=60
XRrefb refp refmid vss sky130_fd_pr__res_high_po w=1 l=60
XRrefc refmid refn vss sky130_fd_pr__res_high_po w=1 l=60
XRrefd refn sourcen vss sky130_fd_pr__res_high_po w=1 l=60

* the integrator inverts, so its outputs enter crossed
Xcomparator vdd vss enable strobe outn outp refp refn decision lvbn lvbp lpf_comparator

* estimated wire
Cw_an an vss 30f
Cw_ap ap vss 30f
Cw_refp refp vss 10f
Cw_refn refn vss 10f
.ends lpf_replica
