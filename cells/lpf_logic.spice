* Calibration logic with its drivers
.subckt lpf_logic vdd vss clk en ready decision code0 code1 code2 code3 code4 code5 code6
+ cal_done replica_enable replica_reset step negative strobe

* input buffers
* The clock pin carries no wire estimate: with the 50 Ohm source it is a 1 ps pole that
* changes nothing in the logic but made the solver resolve every edge, four times the run time.
* The kit clock buffer on clk sits inside the co-simulated logic as the kit's Verilog model,
* for the same reason, and its power is in the logic's estimate.
Xbuf_en en vss vss vdd vdd en_int sky130_fd_sc_hd__buf_2

* SAR, co-simulated
* Every input is bridged at a single threshold. With two thresholds a time point between them
* was unknown, and Icarus counted a clock going 0, X, 1 as two rising edges.
Ato_logic [clk en_int ready decision] [dclk den dready ddecision] lpf_to_logic
Asar [dclk den dready ddecision] [dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone denable dreset dstep dnegative dstrobe] lpf_sar_model
Afrom_logic [dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone denable dreset dstep dnegative dstrobe]
+ [sc6 sc5 sc4 sc3 sc2 sc1 sc0 sdone senable sreset sstep snegative sstrobe] lpf_from_logic
.model lpf_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model lpf_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.3n t_fall=0.3n
.model lpf_sar_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/lpf_sar.vvp"]

* output drivers
Xbuf_c6 sc6 vss vss vdd vdd code6 sky130_fd_sc_hd__buf_2
Xbuf_c5 sc5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
Xbuf_c4 sc4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
Xbuf_c3 sc3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xbuf_c2 sc2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xbuf_c1 sc1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xbuf_c0 sc0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xbuf_done sdone vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
Xbuf_enable senable vss vss vdd vdd replica_enable sky130_fd_sc_hd__buf_2
Xbuf_reset sreset vss vss vdd vdd replica_reset sky130_fd_sc_hd__buf_2
Xbuf_step sstep vss vss vdd vdd step sky130_fd_sc_hd__buf_2
Xbuf_negative snegative vss vss vdd vdd negative sky130_fd_sc_hd__buf_2
Xbuf_strobe sstrobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
.ends lpf_logic
