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

* biquad A, Q 0.541 with the passband gain
Xbiquad_a supply_biquad_a vss drivep driven middlep middlen attp attn vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_biquad_a

* biquad B, Q 1.307
Xbiquad_b supply_biquad_b vss attp attn outp outn lastp lastn vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_biquad_b

Xreplica supply_replica vss replica_enable replica_reset step negative strobe decision vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_replica
.ends lpf_core
