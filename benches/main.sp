Whole filter: start-up calibration, then two tones
.include cells/lpf_replica.spice
.include cells/lpf_biquad_a.spice
.include cells/lpf_biquad_b.spice
.include cells/lpf_core.spice
.include cells/lpf_logic.spice
.include cells/lpf_top.spice
.param vcm=1.0 tone=0.02

* supply, enable and reference clock
Vdd vdd 0 {vdd}
Ven en_source 0 PWL(0 0 1u 0 1.001u {vdd})
Ren en_source en 1k
* 16 MHz reference with 1 ns edges from an event-driven source, which places its edges
* exactly without the breakpoints of a PULSE source that tripled the run time
Vclock_control clock_control 0 0
Aclock clock_control clock_event reference_clock
.model reference_clock d_osc cntl_array=[-1 1] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
Aclock_driver [clock_event] [clk_source] clock_driver
.model clock_driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rclk clk_source clk 50

* two tones from a 1 kOhm source on each side
Vlowp sourcep midp SIN(0 {tone} 100k)
Vhighp midp cmp SIN(0 {tone} 600k)
Vlown sourcen midn SIN(0 {-tone} 100k)
Vhighn midn cmn SIN(0 {-tone} 600k)
Vcmp cmp 0 {vcm}
Vcmn cmn 0 {vcm}
Rsp sourcep inp 1k
Rsn sourcen inn 1k

Xdut vdd 0 en clk inp inn outp outn code0 code1 code2 code3 code4 code5 code6 cal_done lpf_top
Cloadp outp 0 1p
Cloadn outn 0 1p

* KLU factors this transient faster than the default solver
.options klu

.control
save v(outp) v(outn) v(sourcep) v(sourcen) v(cal_done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(Vdd) i(v.xdut.xcore.vsupply_bias) i(v.xdut.xcore.vsupply_input) i(v.xdut.xcore.vsupply_biquad_a) i(v.xdut.xcore.vsupply_biquad_b) i(v.xdut.xcore.vsupply_replica)
tran 20n 79.97u
set wr_singlescale
set wr_vecnames
let supply = -i(Vdd)
let supply_bias = i(v.xdut.xcore.vsupply_bias)
let supply_input = i(v.xdut.xcore.vsupply_input)
let supply_biquad_a = i(v.xdut.xcore.vsupply_biquad_a)
let supply_biquad_b = i(v.xdut.xcore.vsupply_biquad_b)
let supply_replica = i(v.xdut.xcore.vsupply_replica)
wrdata main.txt v(outp) v(outn) v(sourcep) v(sourcen) v(cal_done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) supply supply_bias supply_input supply_biquad_a supply_biquad_b supply_replica
.endc
.end
