* Filter core
.subckt lpf_core vdd vss en inp inn outp outn code0 code1 code2 code3 code4 code5 code6
+ replica_enable replica_reset step negative strobe decision ready

* supply sense, one zero-volt source a block for the power breakdown
Vsupply_bias vdd supply_bias 0
Vsupply_input vdd supply_input 0
Vsupply_biquad_a vdd supply_biquad_a 0
Vsupply_biquad_b vdd supply_biquad_b 0
Vsupply_replica vdd supply_replica 0

Xbias supply_bias vss en code2 code3 code4 code5 code6 vbn vbp vbota vcmref vcmsense ready lpf_bias

* input buffer
Xinput supply_input vss inp inn inputp inputn drivep driven inputdgnd shuntp shuntp shuntn shuntn
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp lpf_buffer

* the input buffer is not drawn: its followers' p-well to deep n-well junctions (37 fF, from
* the kit's pw2dn figures over the p-well of the drawn follower) and its estimated wire
* The 5 fF estimates on each follower's inner mid and sink-gate nodes, which this level cannot
* reach, are left out.
Cwell_inputp inputp supply_input 37f
Cwell_inputn inputn supply_input 37f
Cw_inputp inputp vss 55f
Cw_inputn inputn vss 55f
Cw_inputdgnd inputdgnd vss 70f
Cw_drivep drivep vss 20f
Cw_driven driven vss 20f
Cw_shuntp shuntp vss 10f
Cw_shuntn shuntn vss 10f

* biquad A, Q 0.541 with the passband gain
Xbiquad_a supply_biquad_a vss drivep driven middlep middlen attp attn vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_biquad_a

* biquad B, Q 1.307
Xbiquad_b supply_biquad_b vss attp attn outp outn lastp lastn vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_biquad_b

Xreplica supply_replica vss replica_enable replica_reset step negative strobe decision vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_replica
.ends lpf_core
