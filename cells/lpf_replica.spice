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

* step levels at 8.5/18, 9.5/18 and 10.5/18 of vdd, 10 uA while enabled
* A 0.2 V differential step keeps the low input follower out of its sink's triode region
* at ss_cold, where the 0.4 V step first used here clipped it. The levels sit half a step
* below 9 to 11/18, where the shunt loop of the low input follower had 58 degrees at ss,
* 1.62 V, -40 C with low R and C.
* 1 % of the string
XMstring top enableb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRs1_1 top rs1_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs1_2 rs1_1 rs1_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs1_3 rs1_2 rs1_3 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs1_4 rs1_3 rs1_4 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs1_5 rs1_4 rs1_5 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs1_6 rs1_5 rs1_6 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs1_7 rs1_6 rs1_7 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs1_8 rs1_7 rs1_8 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs1_t rs1_8 high vss sky130_fd_pr__res_high_po w=1.41 l=34.05
XRs2_1 high rs2_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs2_t rs2_1 middle vss sky130_fd_pr__res_high_po w=1.41 l=7.26
XRs3_1 middle rs3_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs3_t rs3_1 low vss sky130_fd_pr__res_high_po w=1.41 l=7.26
XRs4_1 low rs4_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs4_2 rs4_1 rs4_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs4_3 rs4_2 rs4_3 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs4_4 rs4_3 rs4_4 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs4_5 rs4_4 rs4_5 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs4_6 rs4_5 rs4_6 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs4_7 rs4_6 rs4_7 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs4_8 rs4_7 rs4_8 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs4_9 rs4_8 rs4_9 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs4_10 rs4_9 rs4_10 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRs4_t rs4_10 vss vss sky130_fd_pr__res_high_po w=1.41 l=5.02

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
+ ishuntp ishuntp ishuntn ishuntn
+ code0 code1 code2 code3 code4 code5 code6 lvbn lvbp lpf_buffer

* the replica's input buffer is not drawn: its followers' p-well to deep n-well junctions and
* its estimated wire, as at the filter input
Cwell_sourcep sourcep vdd 37f
Cwell_sourcen sourcen vdd 37f
Cw_sourcep sourcep vss 55f
Cw_sourcen sourcen vss 55f
Cw_sourcedgnd sourcedgnd vss 70f
Cw_drivep drivep vss 20f
Cw_driven driven vss 20f
Cw_ishuntp ishuntp vss 10f
Cw_ishuntn ishuntn vss 10f

* input resistors and a dummy to load the attenuator as the filter does
* Values from scripts/size_filter.py --replica-trim 0.953: omega0 tau of 4.08 for a half-step
* balance after 12 cycles, trimmed because the filter at a given code runs 4.7 % slow of its
* element values, so an untrimmed replica calibrated tt to 629 kHz. The dummy makes the load
* 14 kOhm, as biquad A's first attenuator sees.
XRinp_1 drivep rinp_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_2 rinp_1 rinp_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_3 rinp_2 rinp_3 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_4 rinp_3 rinp_4 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_5 rinp_4 rinp_5 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_6 rinp_5 rinp_6 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_7 rinp_6 rinp_7 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_t rinp_7 an vss sky130_fd_pr__res_high_po w=1.41 l=19.09
XRinn_1 driven rinn_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_2 rinn_1 rinn_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_3 rinn_2 rinn_3 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_4 rinn_3 rinn_4 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_5 rinn_4 rinn_5 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_6 rinn_5 rinn_6 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_7 rinn_6 rinn_7 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_t rinn_7 ap vss sky130_fd_pr__res_high_po w=1.41 l=19.09
XRdip_1 drivep rdip_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRdip_t rdip_1 sourcedgnd vss sky130_fd_pr__res_high_po w=1.41 l=14
XRdin_1 driven rdin_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRdin_t rdin_1 sourcedgnd vss sky130_fd_pr__res_high_po w=1.41 l=14

* lossy integrator
Xintegrator vdd vss ap an bp bn outp outn attp attn dgnd dgnd
+ shuntp shuntp shuntn shuntn vcmsense
+ code0 code1 code2 code3 code4 code5 code6 lvbn lvbp lvbota lpf_integrator

* p-well to deep n-well junction of each follower of the drawn integrator, which its
* extraction does not produce
Cwell_outp outp vdd 37f
Cwell_outn outn vdd 37f
XRfp_1 attp rfp_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfp_2 rfp_1 rfp_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfp_3 rfp_2 rfp_3 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfp_4 rfp_3 rfp_4 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfp_5 rfp_4 rfp_5 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfp_6 rfp_5 rfp_6 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfp_7 rfp_6 rfp_7 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfp_t rfp_7 an vss sky130_fd_pr__res_high_po w=1.41 l=19.09
XRfn_1 attn rfn_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfn_2 rfn_1 rfn_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfn_3 rfn_2 rfn_3 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfn_4 rfn_3 rfn_4 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfn_5 rfn_4 rfn_5 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfn_6 rfn_5 rfn_6 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfn_7 rfn_6 rfn_7 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRfn_t rfn_7 ap vss sky130_fd_pr__res_high_po w=1.41 l=19.09
XRdfp_1 attp rdfp_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRdfp_t rdfp_1 dgnd vss sky130_fd_pr__res_high_po w=1.41 l=14
XRdfn_1 attn rdfn_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRdfn_t rdfn_1 dgnd vss sky130_fd_pr__res_high_po w=1.41 l=14

* integrating capacitors, ten 0.8 pF units a side as in the filter
XCp1 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCp2 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCp3 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCp4 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCp5 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCp6 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCp7 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCp8 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCp9 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCp10 bp an sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCn1 bn ap sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCn2 bn ap sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCn3 bn ap sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCn4 bn ap sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCn5 bn ap sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCn6 bn ap sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCn7 bn ap sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCn8 bn ap sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCn9 bn ap sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCn10 bn ap sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* reset shorts both sides, so each capacitor keeps its common-mode charge
* lvt and wide, because standard-Vt switches stayed off at ss_cold with the outputs at 0.9 V
* and the inputs at 0.3 V, and left 80 mV on the integrator between trials
XMro_n bp reset bn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMro_p bp resetb bn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMri_n ap reset an vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMri_p ap resetb an vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reference at half the step, from the input followers
XRrefa_1 sourcep rrefa_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRrefa_2 rrefa_1 rrefa_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRrefa_t rrefa_2 refp vss sky130_fd_pr__res_high_po w=1.41 l=14.09
XRrefb_1 refp rrefb_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRrefb_2 rrefb_1 rrefb_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRrefb_t rrefb_2 refmid vss sky130_fd_pr__res_high_po w=1.41 l=14.09
XRrefc_1 refmid rrefc_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRrefc_2 rrefc_1 rrefc_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRrefc_t rrefc_2 refn vss sky130_fd_pr__res_high_po w=1.41 l=14.09
XRrefd_1 refn rrefd_1 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRrefd_2 rrefd_1 rrefd_2 vss sky130_fd_pr__res_high_po w=1.41 l=34.28
XRrefd_t rrefd_2 sourcen vss sky130_fd_pr__res_high_po w=1.41 l=14.09

* the integrator inverts, so its outputs enter crossed
Xcomparator vdd vss enable strobe outn outp refp refn decision lvbn lvbp lpf_comparator

* estimated wire
Cw_an an vss 30f
Cw_ap ap vss 30f
Cw_refp refp vss 10f
Cw_refn refn vss 10f
.ends lpf_replica
