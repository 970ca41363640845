* lpf_integrator as Magic extracts it, cut down to one device of each block
.subckt lpf_integrator vdd vss inp inn outp outn followp follown attp attn dgnd cmsense
+ drainp gatep drainn gaten vcmsense code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota
XM0 xota_fn inp xota_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=15.17 l=1
XM1 drainp vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=2
X2 follown xbuffer_xfollown_sinkgate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=16 l=2
X3 xbuffer_xattp_n0 xbuffer_xattp_n1 vss sky130_fd_pr__res_high_po_1p41 l=34.28
X4 xbuffer_codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=0.42 l=0.15
X5 attn net_256_96_0_865 vss sky130_fd_pr__res_high_po_1p41 l=34.14
Cw0 inp vss 1e-15
.ends
