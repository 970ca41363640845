* Integrator core
.subckt lpf_integrator vdd vss inp inn outp outn followp follown attp attn dgnd cmsense
+ drainp gatep drainn gaten vcmsense code0 code1 code2 code3 code4 code5 code6 vbn vbp vbota
Xota vdd vss inp inn outp outn cmsense vcmsense vbn vbota lpf_ota
Xbuffer vdd vss outp outn followp follown attp attn dgnd drainp gatep drainn gaten
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp lpf_buffer

* estimated wire
Cw_outp outp vss 20f
Cw_outn outn vss 20f
.ends lpf_integrator
