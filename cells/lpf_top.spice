* Self-calibrating baseband filter
.subckt lpf_top vdd vss en clk inp inn outp outn code0 code1 code2 code3 code4 code5 code6 cal_done

Xcore vdd vss en inp inn outp outn code0 code1 code2 code3 code4 code5 code6
+ replica_enable replica_reset step negative strobe decision ready lpf_core

Xlogic vdd vss clk en ready decision code0 code1 code2 code3 code4 code5 code6
+ cal_done replica_enable replica_reset step negative strobe lpf_logic

* estimated wire of the code bus, which runs to five buffers
Cw_code6 code6 vss 60f
Cw_code5 code5 vss 60f
Cw_code4 code4 vss 60f
Cw_code3 code3 vss 60f
Cw_code2 code2 vss 60f
Cw_code1 code1 vss 60f
Cw_code0 code0 vss 60f
.ends lpf_top
