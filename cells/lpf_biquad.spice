* Tow-Thomas biquad
.subckt lpf_biquad vdd vss inp inn outp outn attp attn vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota
+ rin=10 r1=10 r2=10 r3=10 cap=31.4

* first integrator, lossy through r1
Xfirst vdd vss ap an bp bn firstp firstn fattp fattn fdgnd fdgnd vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_integrator

* second integrator
Xsecond vdd vss cp cn dp dn outp outn attp attn sdgnd sdgnd vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_integrator

* input resistors from the driving attenuator
XRinp inp an vss sky130_fd_pr__res_high_po w=1 l={rin}
XRinn inn ap vss sky130_fd_pr__res_high_po w=1 l={rin}

* damping of the first integrator
XR1p fattp an vss sky130_fd_pr__res_high_po w=1 l={r1}
XR1n fattn ap vss sky130_fd_pr__res_high_po w=1 l={r1}

* forward resistors into the second integrator
XR2p fattp cn vss sky130_fd_pr__res_high_po w=1 l={r2}
XR2n fattn cp vss sky130_fd_pr__res_high_po w=1 l={r2}

* feedback resistors, crossed to close the loop negative
XR3p attn an vss sky130_fd_pr__res_high_po w=1 l={r3}
XR3n attp ap vss sky130_fd_pr__res_high_po w=1 l={r3}

* integrating capacitors, four units a side
XC1p1 bp an sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC1p2 bp an sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC1p3 bp an sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC1p4 bp an sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC1n1 bn ap sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC1n2 bn ap sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC1n3 bn ap sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC1n4 bn ap sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC2p1 dp cn sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC2p2 dp cn sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC2p3 dp cn sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC2p4 dp cn sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC2n1 dn cp sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC2n2 dn cp sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC2n3 dn cp sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}
XC2n4 dn cp sky130_fd_pr__cap_mim_m3_1 w={cap} l={cap}

* estimated wire
Cw_an an vss 30f
Cw_ap ap vss 30f
Cw_cn cn vss 30f
Cw_cp cp vss 30f
.ends lpf_biquad
