* Integrator core
.subckt lpf_integrator vdd vss inp inn outp outn followp follown attp attn dgnd cmsense
+ drainp gatep drainn gaten vcmsense code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota
Xota vdd vss inp inn outp outn cmsense vcmsense vbn vbota lpf_ota
Xbuffer vdd vss outp outn followp follown attp attn dgnd drainp gatep drainn gaten
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp lpf_buffer

* Drawn by layout/lpf_integrator.py. The benches simulate its extraction, which carries the
* wiring; the p-well to deep n-well junction of each follower is not extracted, so every
* level that instantiates this cell carries it on followp and follown.
.ends lpf_integrator
