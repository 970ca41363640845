Start-up from a dead supply, then an enable toggle at full supply
.include cells/lpf_replica.spice
.include cells/lpf_biquad_a.spice
.include cells/lpf_biquad_b.spice
.include cells/lpf_core.spice
.include cells/lpf_logic.spice
.include cells/lpf_top.spice

* 2 us supply ramp with enable tied high, then enable low from 30 to 35 us
Vdd vdd 0 PWL(0 0 2u {vdd})
Ven en_source 0 PWL(0 0 2u {vdd} 30u {vdd} 30.01u 0 35u 0 35.01u {vdd})
Ren en_source en 1k
* 16 MHz reference with 1 ns edges from an event-driven source, which places its edges
* exactly without the breakpoints of a PULSE source that tripled the run time
Vclock_control clock_control 0 0
Aclock clock_control clock_event reference_clock
.model reference_clock d_osc cntl_array=[-1 1] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
Aclock_driver [clock_event] [clk_source] clock_driver
.model clock_driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rclk clk_source clk 50
Vcm cm 0 PWL(0 0 2u 1.0)
Rsp cm inp 1k
Rsn cm inn 1k

Xdut vdd 0 en clk inp inn outp outn code0 code1 code2 code3 code4 code5 code6 cal_done lpf_top
Cloadp outp 0 1p
Cloadn outn 0 1p

* KLU factors this transient faster than the default solver
.options klu

.control
save v(en) v(xdut.xcore.xbiquad_a.bp) v(xdut.xcore.xbiquad_a.bn) v(xdut.xcore.xbiquad_a.dp) v(xdut.xcore.xbiquad_a.dn)
+ v(xdut.xcore.xbiquad_b.bp) v(xdut.xcore.xbiquad_b.bn) v(xdut.xcore.xbiquad_b.dp) v(xdut.xcore.xbiquad_b.dn)
+ v(xdut.xcore.xreplica.bp) v(xdut.xcore.xreplica.bn)
tran 20n 64.97u uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) v(xdut.xcore.xbiquad_a.bp) v(xdut.xcore.xbiquad_a.bn) v(xdut.xcore.xbiquad_a.dp) v(xdut.xcore.xbiquad_a.dn) v(xdut.xcore.xbiquad_b.bp) v(xdut.xcore.xbiquad_b.bn) v(xdut.xcore.xbiquad_b.dp) v(xdut.xcore.xbiquad_b.dn) v(xdut.xcore.xreplica.bp) v(xdut.xcore.xreplica.bn)
.endc
.end
