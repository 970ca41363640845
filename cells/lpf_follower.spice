* Super source follower
.subckt lpf_follower vdd vss in out drain gate vbn vbp

* follower, lvt in deep n-well with body at source
* 48/0.5 runs near gm/Id 20 at tt, which keeps Vgs under 0.6 V at ss_cold for sink headroom
Xfollow drain in out out sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32

* drain feed, 4x the vbp reference for 40 uA
Xfeed drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* shunt, lvt
* 24/0.5 leaves the follower 0.31 V of Vds at ss_cold with in at 1.15 V. A wider shunt
* drops Vsg so far at ff_hot that the feed leaves saturation.
Xshunt out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16

* output sink, 8x the vbn reference for 80 uA
* The standing shunt current is 40 uA, not 20 uA, because the attenuator draws up to 31 uA
* peak at 0.15 V and ff_hot, and the shunt must not cut off on the negative half wave.
Xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* shunt loop compensation
* 0.8 pF at the high-impedance drain makes it the dominant pole, 50 to 60 MHz crossover
Xcomp drain vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire
Cw_drain drain vss 10f
Cw_out out vss 20f
.ends lpf_follower
