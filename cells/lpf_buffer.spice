* Buffer pair with attenuators
.subckt lpf_buffer vdd vss inp inn followp follown attp attn dgnd drainp gatep drainn gaten
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp

* followers, shunt loops closed by the level above so that a bench can break them
Xfollowp vdd vss inp followp drainp gatep vbn vbp lpf_follower
Xfollown vdd vss inn follown drainn gaten vbn vbp lpf_follower

* attenuators sharing one differential ground
Xattp followp attp dgnd code0 code1 code2 code3 code4 code5 code6 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 vdd vss lpf_attenuator
Xattn follown attn dgnd code0 code1 code2 code3 code4 code5 code6 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 vdd vss lpf_attenuator

* code inverters, minimum size because the code is static
Xinvn0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn6 codeb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp6 codeb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drawn inside lpf_integrator. Where the input buffer and the replica's buffer use this cell
* undrawn, their level carries the estimated wire and the followers' well junctions.
.ends lpf_buffer
