* Filter core
.subckt lpf_core vdd vss en inp inn outp outn code0 code1 code2 code3 code4 code5 code6
+ replica_enable replica_reset step negative strobe decision ready

Xbias vdd vss en code2 code3 code4 code5 code6 vbn vbp vbota vcmref vcmsense ready lpf_bias

* input buffer
Xinput vdd vss inp inn inputp inputn drivep driven inputdgnd
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp lpf_buffer

* biquad A, Q 0.541 with the passband gain
* Resistor lengths (w = 1 um) and capacitor sides come from scripts/size_filter.py for the
* corner at code 59, with the attenuator's 4.1 kOhm output and a follower gain of 0.981.
Xbiquad_a vdd vss drivep driven middlep middlen attp attn vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_biquad
+ rin=7.35 r1=16.26 r2=31.03 r3=44.89 cap=31.47

* biquad B, Q 1.307, sized the same way
Xbiquad_b vdd vss attp attn outp outn lastp lastn vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_biquad
+ rin=60.24 r1=88.43 r2=67.41 r3=77.07 cap=27.23

Xreplica vdd vss replica_enable replica_reset step negative strobe decision vcmsense
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota lpf_replica
.ends lpf_core
