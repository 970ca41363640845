Design review
=============

This table keeps the faults found in the plan of the filter, before the first transistor
cut (1 to 10, A and B) and in the review of that cut (11 to 25), with the case that fails,
its severity, the fix and the test or run that covers it. The integrator is drawn, and every
bench that holds it simulates its capacitance-only extraction inside the schematic of the rest
of the filter; the attenuator and follower benches hold only schematics. A figure credited to
``signoff run`` comes from ``signoff run signoff/lpf.toml`` or
``signoff run signoff/lpf_integrator.toml`` as `.ci/run` calls them (2026-12-24, commit
ad0a39f, 19 minutes 46 seconds on 8 cores). A figure credited to ``make model-records``
comes from doc/model_records.md, and every figure of the model says so. A figure credited to ``signoff sim BENCH --corner
C`` comes from ``signoff sim signoff/lpf.toml BENCH --corner C --samples 0`` on the same
netlists, and one credited to ``make crossings`` from doc/crossings.md. A finding whose run
shows the fix was not enough stays open and is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 26 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - 1
     - The CMFB compared dgnd, one follower Vgs below the OTA output, with a 1.0 V reference,
       which would put the OTA outputs at 1.28 to 1.55 V and starve the output sources at
       ss_cold.
     - blocks the design
     - The CMFB reference vcmsense is the source of a follower driven from vcmref, scaled
       from lpf_follower's devices, so the OTA output common mode equals vcmref.
     - ``startup`` at every corner holds every OTA output common mode (the four filter OTAs
       and the replica's) inside 0.85 to 1.15 V: settled within 3.4 us at tt and 5.6 us at ss_cold; at ff_hot the common mode of biquad A's first integrator, about 31 mV above vcmref during the search, crosses 1.15 V for about 40 ns at 26.7 us, so the startup row reads 26.7 us there and is pending after two attempts, the worst of the
       dead start and the en toggle (``signoff run``).
   * - 2
     - A voltage-mode R-2R loads its source by code, so a plain 40 uA follower makes
       alpha A_f(k) step backwards and the SAR land low.
     - misses fc_mismatch
     - Super source follower with a native cascode on its drain (8 to 10 Ohm at 100 kHz);
       switch resistance inside each 2R leg.
     - ``attenuator`` sweeps alpha A_f(k) over all 128 codes into the first integrator's
       load at every corner: steps of 0.94 to 1.05 at tt and 0.91 to 1.08 at ff_hot (largest 1.078) LSB (``signoff run``, schematic buffer, rows
       attenuator_step_max and attenuator_step_min).
   * - 3
     - Follower gains differ with their loads, and the replica's are lighter, so the corner
       and gain land low.
     - misses fc and gain
     - Followers of 8 to 10 Ohm at 100 kHz; the output follower's gain is part of the
       10 dB; the replica's attenuators carry dummy loads so that they drive the same
       conductance as the first integrator of biquad A.
     - ``follower`` at every corner: gain 0.9948 to 0.9957 into the ladders (row follower_gain).
       ``tune``: 609.2 kHz and 10.14 dB at tt (code 59), 615.9 kHz and 10.05 dB at ss_cold (code 101), 603.3 kHz and 10.13 dB at ff_hot (code 21) (``signoff run``).
   * - 4
     - Subtracting the attenuator's Ro from each resistor is wrong where one attenuator
       drives two resistors.
     - misses fc and main
     - Each attenuator's resistors are sized as a group, T_k (1 - Ro/T_par), by
       scripts/size_filter.py.
     - ``tune`` at every corner gives the corner and gain above against 600 kHz and 10 dB.
       The ``model`` bench fits omega0 and Q of each biquad from its nodal equations with
       the attenuators' output resistance and the OTAs' transconductance: Q 8.9 % (biquad A)
       and 1.6 % (B) above the design at tt, 8.1 and 1.3 % at ss_cold, 9.8 and 2.0 % at ff_hot
       (model), and the model's corner agrees with the transistors within 1.97, 1.62 and
       1.21 % (row model_fc, ``signoff run``).
   * - 5
     - A psrr bench at a fixed code puts the corner at 487 or 766 kHz at the extremes, so the
       ripple reaching the output is off by up to 8 dB.
     - false pass possible
     - ``psrr`` is a command bench that calibrates every corner and sample first.
     - ``psrr`` with 10 mismatch samples at tt, each calibrated first: 55.4 to 73.6 dB
       (``signoff run``). No run at ss_cold at a fixed code was made.
   * - 6
     - The noise estimate left out R2 of biquad A, biquad B, the OTA noise's 1/alpha and
       the flicker of the sinks.
     - misses noise
     - 8 pF and 6 pF integrators, every resistor in the budget; see 11.
     - ``noise`` at every corner at 85 C: 56.8 nV/rtHz at tt, 47.6 at ss_cold and 69.8 at ff_hot, under the 72 aimed at (``signoff run``).
   * - 7
     - Replica OTA and follower offsets reach the comparator times 2/(alpha A_f), 4.7 % of
       tau at 3 sigma.
     - misses fc at 3 sigma
     - Two searches, a positive and a negative step, and the applied code is their mean.
     - ``tune`` with 10 mismatch samples at tt: 597.2 to 610.8 kHz over 10 samples, each search between 41 and 77 (``signoff run``, row fc_mismatch).
       1,000 draws of both searches' offsets at each corner, with the covariance of 16
       mismatch samples of the replica and comparator: corner 592.8 to 615.0 kHz at tt,
       597.3 to 617.8 at ss_cold and 586.4 to 614.1 at ff_hot, 3 sigma 583.7 to 616.8 over
       the three corners, none outside 570 to 630; over 1.62 to 1.98 V and -40 to 85 C at the
       three process corners, 589.4 to 606.0 kHz at codes 12 to 113 (model,
       ``make model-records``).
   * - 8
     - Inside the integrator the capacitor is feedback, so the loop crosses at 180 to 260 MHz
       with 30 to 40 degrees of margin, hidden by an ota bench with the capacitor to ground.
     - misses stability
     - 1.17 pF on each OTA output behind a 1.2 kOhm zero resistor; the stability bench
       breaks each loop at the integrator's ports with its capacitors kept.
     - ``stability`` at every corner and both temperatures, at the calibrated code and at
       the top code of its step: integrator loops 68.5 degrees or more (``signoff run``).
   * - 9
     - The SAR waited 10 us, less than the 20 us start-up row, so a slow start decides the
       MSB on an unsettled replica; re-enabling at full supply was never tested.
     - misses fc and main
     - lpf_sar waits for ready and then 352 cycles; the startup bench toggles en at full
       supply.
     - ``startup`` (dead start and en toggle): 3.3 us at tt, 5.4 at ss_cold and 2.5 at
       ff_hot, with the code held at mid-scale until the search (``signoff run``). ``main`` at every corner: 603.9 kHz at tt (code 58), 616.9 kHz at ss_cold (code 101), 594.9 kHz at ff_hot (code 20), 762 cycles from ready to cal_done
       (``signoff run``).
   * - 10
     - A plain folded cascode at the current that the loop needs comes to 3.6 mW.
     - misses power
     - Recycling folded cascode whose reference follows the code; 17 uA follower feeds.
     - ``main`` at tt, calibration finished: 3.415 mW, of which the logic is 1.4 uW, the routed logic's power from the stock flow (``signoff run``).
   * - A
     - Swapping the comparator inputs in the second search keeps the comparator's own offset
       in the mean: it passes when Vs g + Vr + Vc > 0 and then when Vs g - Vr + Vc > 0.
     - misses fc at 3 sigma
     - The comparator has no input swap. lpf_sar inverts the decision of the second search,
       so both offsets change sign between searches and cancel in the mean.
     - The logic testbench checks the mean of two searches with unequal thresholds in both
       orders (``sar``, 0 failures). ``comparator`` with 10 mismatch samples at every
       corner: residual after the two searches at most 0.60 mV, 3 sigma of -0.71 to 0.90 mV (ss_cold); the 3-sigma row is a stretch row and holds (``signoff run``, row
       comparator_residual).
   * - B
     - The input common mode may sit at 1.1 V while the internal one is 0.90 V, which squeezes
       the input follower and drives 13 uA of common-mode current through the input
       resistors; no bench set the input common mode apart.
     - gain, THD or PSRR may fail in the port range
     - The input buffer is a super source follower with standing shunt current, and the rows
       gain_input_cm, thd_input_cm and psrr_input_cm run gain, THD and PSRR with the input
       at 0.9 and 1.1 V.
     - Each run measures both input levels after its one calibration. Gain at 0.9 and 1.1 V: 9.97 to 10.14 dB at every corner (gain_input_cm, gain_input_cm_high); THD -63.6 dBc worst, at ss_cold (thd_input_cm); PSRR of the 10-sample run at tt at both levels 55.4 dB at worst (psrr_input_cm) (``signoff run``).
   * - 11
     - Noise at ff_hot, 85 C, code 22 was 115 nV/rtHz: the OTA of A1 gave 72, two thirds
       flicker of its 4/0.5 um recycling mirrors; the resistors gave 77.
     - misses noise
     - Recycling mirrors of L 0.5 um, each over a 4.6 kOhm source resistor, which cuts
       their current noise at no current; biquad A scaled for dynamic range (C1 : C2 of
       0.6 : 1.4, Rin and R3 lowered by 1.2); calibration centred near code 58 at tt. The
       classic Tow-Thomas form reached 72 nV/rtHz at ff_hot, so the damping resistor stays in
       the first integrator and the lossless-first form was not used.
     - ``noise`` prints each contributor group's input-referred share at 100 kHz. At ff_hot,
       85 C, code 21, against the plan's budget: OTA A1 29.3 (budget 27), OTA A2 6.3 (12), OTAs of biquad B 19.0 (15), R1 and R2 of A 30.9 (30), Rin of A with the input attenuator 27.0 (28), R3 of A 19.4 (20), resistors of B 36.0 (30), followers 14.5 and source 6.3 together 15.8 (12), total 69.8 (66). The model gives 36.0, 30.9, 29.4 and 27.0 for the four largest at the same corner (model bench, which leaves the followers out). The resistors of biquad B, R1 and R2 of A and the OTA of A1 are the largest (``signoff run``). The extracted integrator's devices are placed in their groups by the nets that they touch.
   * - 12
     - The clock reached the SAR through a two-threshold bridge, so a time point between
       them made it unknown and Icarus counted extra edges; cal_done came three cycles
       early and the replica trim was fitted on such runs.
     - misses fc and main
     - A kit clock buffer (sky130_fd_sc_hd__clkbuf_1, as the kit's Verilog model inside the
       co-simulated logic) bridged at one threshold; the replica trimmed again to 0.953.
     - main and every calibration run print the clock cycles from ready to cal_done: 762,
       the design count, at every corner and crossing (rows main_cycles and
       calibration_cycles, ``signoff run``; doc/crossings.md).
   * - 13
     - The shunt loops of the two output followers, with their 1 pF loads, had 52.2 degrees
       at ff_hot, 85 C, code 127.
     - misses stability
     - A 7.2 kOhm res_high_po in series with the 1 pF drain capacitor (zero near 22 MHz).
     - ``stability``: output follower loops (shunt_b2) 76.1 degrees or more; the worst follower loop of
       all is the replica's input follower, 66.0 degrees at ss_cold, -40 C (``signoff run``). At
       the crossing of slow transistors with low R and C, -40 C, that loop had 58.3 degrees
       with the replica's step levels at 9 to 11/18 of vdd. With the levels half a step lower
       the worst loop there is 68.1 degrees and the common-mode loops 69.8 (``signoff sim
       crossings/lpf_crossings.toml stability --corner ss_low_rc_cold --at temp=-40``).
   * - 14
     - The OTA fell to 27.6 MHz at ss_cold, -40 C (24.9 MHz with kit capacitors), because
       the bias scales with 1/R.
     - misses ota_gbw
     - The OTA reference is scaled by code[6:2] in lpf_bias; ota loads lpf_integrator with
       the kit's MIM units and resistors as in biquad A.
     - ``ota`` at every corner and both temperatures on the extracted integrator: 35.7 and 39.1 MHz at tt, 34.0 and 35.9 at ss_cold, 37.5 and 42.3 at ff_hot (-40 and 85 C) (``signoff run``). The schematic gave 34.0 MHz at ss_cold, -40 C with a reference base of 22 units, the extraction 32.7, and 29.995 at the crossing of slow transistors with low R and C; with a base of 24 units that crossing reads 32.3 MHz (doc/crossings.md).
   * - 15
     - Resistors 1 um wide, which the kit does not draw; capacitor units of 31.47 um; no
       deep n-well junction in the schematic.
     - blocks the layout
     - Biquad, replica and follower resistors are strings of the 1.41 x 34.28 um unit with at
       most one trim segment; MIM units of at most 24 um; a p-well to deep n-well capacitor
       in each follower. The bias dividers and check resistors, which carry 1 to 5 uA and
       need up to 3 MOhm, use the kit's 0.69 and 0.35 um widths, a decision kept here.
     - tests/test_kit_geometry.py fails on any res_high_po in cells/ whose width the kit does
       not draw and on any MIM side over 30 um, and catches tests/cases/resistor_off_grid.spice
       (``make unit``). The drawn integrator's resistors and MIM units pass LVS against
       these widths: 216 devices and 27 ports match, with no DRC error (``signoff run``,
       signoff/lpf_integrator.toml). The extraction does not produce the p-well to deep n-well
       junction, so the levels above carry 37 fF a follower, from the drawn 5.4 by 11.5 um
       p-well.
   * - 16
     - The follower sink (32/4 um) was 70 mV into triode at the negative peak at ff, 1.62 V,
       85 C.
     - misses thd at a crossing
     - Sink 128/2 um and a 36/0.5 um follower, whose lower Vgs lifts the output.
     - ``follower``: sink margin over Vdsat at the negative peak 0.126 V at ss_cold and 0.104 V at the crossing of slow transistors with low R and C, the least (row
       follower_sink_margin, ``signoff run`` and ``make crossings``). ``thd``: -83.0 dBc at tt, -64.2 at ss_cold, -85.9 at ff_hot
       (``signoff run``).
   * - 17
     - The stability bench never broke the shunt loops of the input buffer, vcmsense or the
       replica, nor the replica's loops, and rebuilt the integrator from its parts.
     - false pass possible
     - ``stability`` is a command bench that calibrates first, instantiates lpf_integrator
       and breaks its loops at its ports, and breaks every follower and CMFB loop of the
       filter, the input buffer and the replica: 24 loops at each code. The vcmsense
       follower is now a plain follower with no shunt loop, and the bias's only loop is the
       beta multiplier's positive-feedback loop, whose start-up ``startup`` shows; neither
       has a loop to break.
     - ``stability`` prints each loop's margin; worst 66.0 degrees (replica input follower, ss_cold, -40 C), common-mode loops 67.5 degrees (replica CMFB, ss_cold, -40 C)
       (``signoff run``).
   * - 18
     - alpha A_f(k) steps, follower gain and output resistance and comparator offset were
       shown only by block testbenches outside the project.
     - false pass possible
     - Block benches attenuator, follower and comparator in the project, each with rows of
       its own at every corner.
     - As in 2, 3, 16 and A; follower output resistance 8.0 to 10.0 Ohm at 100 kHz and 32 to 61 Ohm at 1 MHz (rows follower_rout_100k and
       follower_rout_1meg, ``signoff run``).
   * - 19
     - The power counted neither the logic nor a clock input stage, and the SAR kept
       clocking after cal_done.
     - misses power at the margin
     - Kit clock buffer on clk, the SAR clock gated once cal_done is high, the logic's part
       taken from the stock flow's power report of the routed logic with its clock gated.
     - ``main`` at tt prints each block's power: bias 0.093 mW, input buffer 0.237, biquad A 1.543, biquad B 1.540, replica 0.0006 after calibration, logic 0.0014, total 3.415 mW (``signoff run``).
       The ``flow`` bench reports 1.415 uW for the routed logic at the typical liberty with
       its clock gated and its SPEF, which ``make flow-record`` writes to
       lpf/logic_power.json for ``main``; slack 0.362 ns (slow) and 0.117 ns (fast) with a 5 %
       derate, no routing violation (``signoff run``).
   * - 20
     - The logic bench toggled reset only after the search, checked for unknown outputs twice
       and had no cycle limit.
     - false pass possible
     - A behavioural replica and comparator model in the testbench; reset asserted at nine
       points, in either search, at a strobe and after cal_done; outputs checked known on
       every cycle after reset; a 1000-cycle limit for each calibration and one for the bench.
     - ``sar``: 541 calibrations over 106 time constants and five pairs of offsets of either
       sign, each search and the mean against the bench's own reference search, every output
       at its reset value two cycles after each reset: 0 failures and 0 unknown outputs (rows
       sar_bench and sar_reset, ``signoff run``). The planted fault that leaves the second
       search's decision uninverted gives 1082 failures (fault second_search_not_inverted).
   * - 21
     - The pending list had no key for the datasheet, the DC-offset loop or the crossing
       runs, and its stability reason claimed loops that no run measured.
     - false pass possible
     - signoff/pending lists every part not built, with true reasons.
     - Read against this table: it lists the layout fault that stops the layout script, the
       OTA row of the drawn integrator's own configuration, the replica follower's loop at a
       crossing and the DC-offset loop. The crossing runs are recorded in doc/crossings.md.
   * - 22
     - A centre at code 69 put ss_cold at code 114, and one search shifted by offsets could
       clamp at 127.
     - misses fc_mismatch and main at ss_cold
     - Centre near code 58 at tt; the calibration runs print both search results.
     - Rows search_positive and search_negative (and their mismatch rows) hold each search
       between 1 and 126: 59, 101 and 20 at tt, ss_cold and ff_hot; 41 to 77 over the 10 samples at tt (``signoff run``); 13 to 117 at the crossings (``make crossings``).
   * - 23
     - With the OTA reference switched by code[6:4], GBW varied by up to 9 % inside a step.
     - misses ota_gbw
     - Reference switched by code[6:2], five binary-weighted copies.
     - ``ota`` measures at the calibrated code and at the top code of its step: the two agree within 0.02 MHz at every corner, as five switched copies keep Gm within a step
       (``signoff run``).
   * - 24
     - An ota or stability deck at a fixed code cannot see the bias that calibration sets.
     - false pass possible
     - ota and stability are command benches that calibrate their own corner first and
       measure at the code found.
     - The same runs as 14 and 17; each prints the calibrated code and both searches.
   * - 25
     - Steps of alpha A_f(k) up to 1.5 LSB and a 1.0 mV comparator residual put the
       calibration error at 5.33 % at slow transistors with low R and C at 1.62 V.
     - misses fc at a crossing
     - Steps at most 1.1 LSB, the mean rounded half up, a comparator residual of at most
       0.9 mV at the 0.178 V step.
     - As in 2 and A; the logic testbench checks the half-up rounding. At the crossings
       (``make crossings``, extracted integrator): steps of 0.90 to 1.08 LSB, comparator residual at most 0.32 mV without mismatch, codes 13 to 117, and the corner after calibration 607.1 to 615.0 kHz at all four crossings.
