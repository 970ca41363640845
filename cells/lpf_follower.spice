* Super source follower
.subckt lpf_follower vdd vss in out drain gate vbn vbp

* follower, lvt in deep n-well with body at source
* 36/0.5 runs in weak inversion at 17 uA, so its Vgs is low enough to leave the sink 0.104 V
* over Vdsat at the negative peak at ss, 1.62 V, -40 C with low R and C; 24/0.5 left 0.088 V.
* 48/0.5 left 0.115 V, but its larger output node cost the replica's low input follower its
* shunt-loop margin at ss_cold (57.5 degrees).
Xfollow mid in out out sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=6 ad=10.44 as=10.44 pd=75.48 ps=75.48

* cascode on the follower drain, gate on the input so that the follower keeps its Vds
* The drain node's resistance sets the low-frequency output resistance, which the attenuator's
* code-dependent input admittance turns into gain steps. An lvt cascode big enough to leave the
* follower any Vds loaded a 50 kOhm gate source into a 52 degree shunt loop, so the cascode is
* native. It sits in the substrate outside the deep n-well, with body at vss.
* 2/0.5 runs it dense enough to keep 0.14 V of Vds at ss_cold and leave the follower about 0.4 V.
* At ss_cold the drain node falls to the input level, so the cascode goes linear on positive
* peaks there and the follower falls back to its own output resistance.
Xcascode drain in mid vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The p-well to deep n-well junction on out (37 fF) is carried by the level above, because
* the extraction of the drawn cell does not produce it.

* drain feed, 17 uA at tt, L 2 for drain-node resistance
Xfeed drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* shunt, lvt
* A wider shunt drops Vsg so far at ff_hot that the feed leaves saturation.
Xshunt out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16

* sink reference, 2.4 uA at tt, same L as the feed so that the shunt current tracks it
Xsinkfeed sinkgate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsinkdiode sinkgate sinkgate vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78

* output sink, 28x the local diode for 64 uA at tt
* The standing shunt current is 48 uA at tt, because the attenuator draws 31 uA at the
* negative peak of 0.15 V and the bias current falls faster than that load at ss_cold, where
* 4 uA is left in the shunt.
* 128/2 has the gate area of 64/4 and half its Vdsat. At 64/4 the sink kept only 36 mV
* above Vdsat at the negative peak at ff, 1.62 V, 85 C, and 48 mV at ss_cold.
Xsink out sinkgate vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56

* shunt loop compensation
* 1 pF at the high-impedance drain makes it the dominant pole, 20 to 50 MHz crossover.
* 7.2 kOhm in series puts a zero near 22 MHz, under the output pole with a 1 pF load.
* The replica's low input follower, at the step string's lowest level, crosses over lowest.
* With 3.2 kOhm it kept 57 degrees at ss_cold, -40 C, and with 6 kOhm 64.6 degrees once the
* follower was 36/0.5; 10 kOhm cost the input buffer's own loops (52 degrees).
Xcompres drain compmid vss sky130_fd_pr__res_high_po w=1.41 l=30
Xcomp compmid vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends lpf_follower
