# Design failures

Each entry is a failure met while the filter was designed, with its cause and the fix that was kept. Every figure here comes from the schematic. Figures of the whole filter come from the project's benches (`signoff sim signoff/lpf.toml BENCH`). Figures of a single block (the buffer, the OTA, the bias and the comparator) come from block testbenches that were run while those cells were designed and are not part of the project, so they cannot be rerun from it.

## Buffer shunt loop had 22 to 30 degrees of phase margin
A 50 fF capacitor from the follower drain to its output left the output pole too close to the shunt-loop crossover. A 0.8 pF MIM capacitor from the drain to vdd now makes the drain the dominant pole, which gives 68 to 72 degrees at the three corners.

## Buffer THD was -45.6 dBc at ff_hot
With an 8 kOhm ladder unit and 70 uA per follower, the signal current into the ladder and its loads (largest near codes 43 and 85, not at 127) exceeded the standing shunt current, so the shunt cut off on the negative peak. At ff_hot the low Vsg of the lvt shunt also pushed the drain current source out of saturation. The standing shunt current was raised to 40 uA (80 uA a follower) and the shunt narrowed from 48 to 24 um, which gives -60 dBc at ff_hot in the buffer alone.

## Standard-Vt PMOS switches never turned on
The PMOS half of each attenuator switch (Vth near 1 V) stayed off over the whole 0.35 to 0.82 V follower common mode, and the NMOS half alone reached 520 Ohm at 0.65 V and ss_cold. Both halves are now lvt devices.

## Attenuator output resistance read 5.65 kOhm single-ended
The shared dgnd node floats in common mode, so a single-ended injection measures the wrong impedance. The output resistance (4.1 kOhm at tt) is measured with a differential injection.

## A node named gt broke the control-block expressions
ngspice reads `gt` as the comparison operator inside `let` expressions. The node was renamed.

## alter dropped the second parameter on a line
`alter V acmag=0.5 acphase=180` set only the magnitude, so the first loop-gain runs injected in common mode at a differential break. Each parameter now has its own alter line.

## ac plots hide earlier vectors
Vectors made with `let` after one `ac` run are left in that run's plot and are not found from the last one. The loop-gain ratios are now formed after every analysis, from vectors named by their plot (ac1.v(...)).

## The first loop-gain formula was wrong
The stability bench first combined its two injections as T = (Tv Ti + 1)/(Tv + Ti), from a one-port model whose signs did not match ngspice's branch currents. On a test loop of known gain (an amplifier of -100 driving 10 kOhm and 1 pF into a 0.5 pF gate) it read 101 against 99. The bench now uses Middlebrook's form, T = (Tv Ti - 1)/(Tv + Ti + 2), which matched that loop to 1e-14, and its unit test is solved from the circuit's own node equations.

## The calibration runs took 7 minutes each
A PULSE clock with 1 ns edges, a standard-cell clock buffer and a 20 fF wire estimate on the clock pin made the solver resolve every edge: about 50 timepoints a clock cycle, so one calibration transient of the replica path took 7 minutes and the whole filter more than 30. The clock now comes from an event-driven source through a 1 ns ramp and 50 Ohm, the logic's clock pin carries no wire estimate (the pole it formed was 1 ps), and the clock buffer is part of the co-simulated logic. A calibration run takes about 2 minutes and the whole filter about 10.

## A calibration run stopped at its last timepoint
Ending the transient exactly on a clock edge (62 us) stopped ngspice with "timestep too small" at the logic's output bridge. The runs now end off the clock grid.

## The logic model was not loaded in command benches
ngspice does not expand `$ROOT` in an included file, so the co-simulated logic printed "Unable to open input file" and the SAR never ran, while the run itself exited 0. The command benches now inline the levels with the path filled in, and the run fails on that message.

## The replica settled 15 codes high
With the replica's resistors sized from the element values (omega0 tau = 4.08), calibration at tt settled at code 74 (652 kHz) against 59 for 600 kHz: the replica crossed half the step at 775 ns instead of 750 ns at code 59, and the comparator's first stage trails by a few ns. The replica's two resistors were shortened by alpha(59)/alpha(74), after which the calibration path alone settles at code 54 at tt.

## OTA output common mode stuck at 1.66 V
In the first OTA cut the recycling halves of the input pair sat at a low Vsd, and their channel-length modulation shifted the split between the folding and recycling halves, so the CMFB correction sinks ran out of range. The split was rebalanced and the CMFB range widened.

## OTA output sources in triode
The PMOS cascode bias sat too high and left the output sources 0.13 V. Lengthening the series device of the bias branch fixed it.

## Integrator loop crossed at 410 MHz with 44 degrees
With the capacitor as feedback, the OTA input capacitance loads the loop and the outputs had no capacitance of their own. 0.65 pF of MIM on each output brought the crossover to 220 to 250 MHz and the margin above 60 degrees.

## CMFB margin of 29 degrees at ss_cold with a 40 kOhm load
Above 1/(2 pi R C) the common-mode load is resistive, which pushed the crossover to about 20 MHz, and the follower's shunt loop adds lag. The CMFB pair was given a lower gm/Id and its mirror moved to L = 2 um.

## A copied deck gave another operating point
A run.sp copied out of signoff and run without `set ngbehavior=hsa` put the CMFB 160 mV away. Debug copies need that line in .spiceinit.

## Comparator offset of 5 to 7 mV sigma in the first cut
Small lvt pairs, narrow loads, short tails and low preamplifier gain were the cause. The pairs are now W L = 160 um2 with L = 4 tails, wider loads, a second gain stage and a larger latch pair, which gives 1.9 mV sigma over 10 samples.

## Wrong comparator decision after a 20 mV overdrive
The first stage recovered too slowly because of the large second-stage gate and the parasitic capacitance of narrow resistors. The second-stage pair was made smaller and the loads 1.41 um wide.

## The comparator's decision alternated near threshold
This came from a 0.5 ns maximum timestep in the bench, not from the circuit. The offset bench runs at 0.1 ns.

## The comparator's operating point showed 50 uA of false current
The SR latch sits metastable in a DC operating point. The comparator current is taken from a transient.

## ready rose early, twice
First the bias's ready comparator tapped the wrong divider node, then it shared the capacitively filtered divider with vcmref and rose with it. It now has a divider of its own with no capacitor.

## Calibration settled at code 64 at ss_cold
At ss_cold both searches ended at 64, giving 489 kHz from the whole filter. The replica's reset switches were standard-Vt devices, which at -40 C stayed off with the integrator outputs at 0.9 V and its inputs at 0.3 V, so 80 mV stayed on the integrator from one trial to the next and every trial after the first passed early. The switches are now wide lvt devices. The 0.4 V step also drove the low input follower of the replica into its sink's triode region (0.15 V at its output), so the step is now 0.2 V. Calibration then settled at code 96 at ss_cold (594 kHz).

## The kit's clock buffer as transistors slowed calibration fourfold
With sky130_fd_sc_hd__clkbuf_1 placed as transistors on clk, its fast edges cost about 25 timepoints a clock edge: the first 5 us of calibration took 3205 timepoints and 104 s of CPU, against 932 and 22 s without it, and a whole calibration ran past 20 minutes with the machine loaded. A 50 fF load on its output, Gear integration, the KLU solver and dropping the 50 Ohm clock source resistance each changed the count by less than a quarter. The kit buffer now sits in front of lpf_sar inside the co-simulated logic, as the kit's own Verilog model, and its switching power is part of the logic estimate.

## The kit's p-well to deep n-well diode failed the operating point
sky130_fd_pr__model__parasitic__diode_pw2dn placed with its area in um2, as the kit's other devices take it under the models' scale, failed every operating-point method even alone on a 1 MOhm resistor, and with its area in m2 it converged but had no capacitance. Each follower's junction is a 106 fF capacitor to vdd, the kit's zero-bias figures (0.389 fF/um2 and 0.374 fF/um) for a 12 by 18 um p-well, which overstates the reverse-biased junction by about a third.

## The calibrated corner was 629 kHz at tt after the clock fix
With the clock bridged at one threshold, no trial gains an edge, and the replica's old trim, fitted on runs with extra edges, calibrated tt to code 69 and 629.4 kHz. The replica's input and feedback resistors were shortened to 0.953 of their element value (scripts/size_filter.py --replica-trim 0.953).

## The comparator residual reached 6.4 mV at ff_hot
With 31 kOhm first-stage loads, the input pair at ff_hot sat about 0.17 V lower, near triode, and the first stage lost so much gain that the latch offset came back to the input. The residual after the two searches ranged from 0.60 mV at tt to 6.37 mV at ff_hot over 10 samples (`signoff sim signoff/lpf.toml comparator`, schematic). The loads are now 23 kOhm and the tails 128/8 um, so that tail mismatch no longer moves the split. 18 kOhm was also tried, but at a stage gain of 0.9 the latch error came to -0.54 mV.

## The comparator bench first read a zero residual
Its bisection read the decision from vectors made after the transient, which ngspice had already dropped with the transient's plot, so every trial read 0. The decision is now read inside each run. A first draft also held both input pairs at vcmsense, where the offset of the reference pair hides the failure at the corner, so each pair now sits at the level that the replica gives it.

## Noise at ff_hot was 77 nV/rtHz with 8/1 um recycling mirrors
At ff_hot, 85 C and code 22 the OTA of integrator A1 gave 40 nV/rtHz of the input noise, half of it from the recycling mirror diodes (thermal 14.9, flicker 12.4 nV/rtHz each), whose noise the 1 : 3 mirror copies three times into the fold (`signoff sim signoff/lpf.toml noise --corner ff_hot`, schematic). Each mirror device now has a 4.6 kOhm source resistor, which lowers the mirror's current noise at no current, and the share fell to 29.6 nV/rtHz and the total to 69.5.

## Mirror degeneration first cost bandwidth
With the resistor under the L 1 um mirror devices, the diode node's impedance rose from 1/gm to R + 1/gm, the mirror pole fell, and its doublet cut the open-loop bandwidth at ss_cold, -40 C from 33.2 to 31.6 MHz. The mirror devices are now L 0.5 um, which halves the gate load and gives 33.1 MHz.

## A longer mirror resistor starved the recycling halves at ss_cold, 85 C
At 0.19 V of resistor drop the recycling halves of the input pair kept 0.15 V of Vsd against a 0.11 V Vdsat, because the input common mode of 0.32 V there holds the tail near 1.0 V, and the bandwidth fell to 31.5 MHz. The 16 um resistor (0.15 V drop) was kept. Widening the recycling halves to 21 fingers helped at -40 C but deepened the same drop at 85 C (32.1 MHz), so it was not kept.

## alpha A_f(k) stepped by up to 1.32 LSB
The ladder alone stepped by 0.998 to 1.000 LSB, but the follower gain was 0.15 % higher at codes with few bits set (16, 32, 64, 112), because the ladder's input admittance changes with the code and the follower had 39 Ohm of output resistance at 100 kHz. Steps into those codes were 1.2 to 1.32 LSB at tt (`benches/attenuator.sp`, schematic). A longer follower (96/1) only brought the output resistance to 27.5 Ohm and the largest step to 1.21 LSB, because the lvt device's intrinsic gain rose only from 78 to 92 and the follower's own output resistance set the drain node. A native cascode on the follower drain now holds its Vds, which gives 8 to 10 Ohm and steps of 0.91 to 1.08 LSB at every corner.

## An lvt cascode on the follower cost the replica's input loop
A self-cascode of lvt devices (24/0.5 under 192/0.5) reached 8 Ohm, but its 0.4 pF of gate capacitance against the replica's 50 kOhm step string left the shunt loop of the replica's input followers at 52 degrees at ss_cold, -40 C. The cascode is a small native device (2/0.5), which puts almost no capacitance on the gate.

## The follower shunt cut off at ss_cold
With a 40 uA feed and 40 uA of standing shunt current, the shunt reached 0 uA at code 127 on the negative peak at ss_cold, with 0.105 V of sink margin. The bias current goes as T/R and falls faster at -40 C than the attenuator load, which goes as 1/R. The feed adds nothing to the current that the output can sink, so it was cut to 17 uA and the standing shunt current raised to 48 uA at tt, for 67 uA a follower in all instead of 85.

## The replica's input loop had 57 degrees at its calibrated code
A fixed-code check at code 64 gave 68 degrees, but at the calibrated code 99 at ss_cold, -40 C the loop of the replica's input followers, whose gates see the step string, had 57.1 degrees. The compensation resistor was raised from 3.2 to 6 kOhm (zero near 26 MHz), which gives 71.6 degrees.

## The sink lost headroom with a small follower
A 12/0.5 follower needed so much Vgs at ss_cold that the sink margin fell to 0.07 V. The follower is 24/0.5 (Vgs 0.573 V at ss_cold, 0.111 V of sink margin).

## The follower sink lost its headroom at a crossing
At ss, 1.62 V, -40 C with low resistors and capacitors, the sink of the 24/0.5 follower kept only 0.088 V over its Vdsat at the negative output peak, against the 0.1 V of the follower_sink_margin row (`make crossings`, schematic). Low R raises the bias current, which goes as T/R, and with it the sink current and the ladder's load. Three changes were run (`signoff sim` of the follower and stability benches, schematic):

- A 192/2 sink gave 0.101 V only, because the sink runs near weak inversion, where Vdsat hardly falls with width, and its wider mirror lost current, leaving 1.5 uA of shunt current at ss_cold. Not kept.
- A 48/0.5 follower, whose lower Vgs lifts the output, gave 0.115 V, but its larger output node left the shunt loop of the replica's low input follower, which sits at the step string's lowest level, 57.5 degrees at ss_cold, -40 C. A second step string in parallel, halving the source resistance at that follower's gate, gave 58.0 degrees, so the gate's source was not the cause. Not kept.
- A 36/0.5 follower gave 0.104 V and 64.6 degrees. Raising the compensation resistor from 6 to 7.2 kOhm gave 67.3 degrees (with the 48/0.5 follower, 8 kOhm left the input buffer's own loops 64.4 degrees, against 90.5 with the first follower, and 10 kOhm left them 52.2). This is the design now.

## The OTA outputs left the start-up window at ss_cold after the follower change
With the filter followers widened to 36/0.5 and the vcmsense follower in lpf_bias left at 6/0.5, the CMFB, which sets the follower outputs equal to vcmsense, put the OTA outputs one Vgs difference low: biquad A's at 0.845 V at ss_cold, under the 0.85 V of the startup bench (`signoff run signoff/lpf.toml`, schematic, startup at ss_cold). The vcmsense follower is now 9/0.5, a quarter of the filter follower at a quarter of its current, which puts biquad A's first integrator at 0.872 V at ss_cold and 1.133 V at ff_hot at the end of the run (`signoff sim signoff/lpf.toml startup`, schematic). At ff_hot that leaves 17 mV below 1.15 V, and at 26.7 us, during calibration, its common mode rises to 1.173 V for about 40 ns, so the startup row reads 26.7 us there against 20. The sense follower takes its current from vbn and the filter followers from vbp, and the first integrator also carries the input's common-mode current, so no width centres every corner; this stays open.

## The first layout primitives broke the kit's rules at small sizes
The device primitive of layout/lpf_integrator.py first left bus heights and licon rows off the 5 nm grid where a diffusion held five buses or a width such as 5.335 um, so mcons came out 0.165 um tall. At L 0.15 um, neighbouring gate heads on one side stood 0.17 um apart (poly.2 asks 0.21), and at W 0.42 um the strips' li ended 0.15 um from the gate head's li (li.3). Buses and licon rows are now snapped to the grid, neighbouring heads are joined in poly, and a head's li covers only its licon with 0.08 um to spare. The drawn cell passes the kit's KLayout deck and Magic's full rules (`signoff run signoff/lpf_integrator.toml`).

## Every finger of the extraction was a transistor of its own
Magic extracts each finger as one instance, so the integrator came out as 519 transistors where the schematic has 116 (build/extracted/lpf_integrator.spice after `make layout`), which slowed every bench that holds the cell. scripts/reduce_extraction.py merges the parallel fingers of each device into one instance with nf fingers and their summed junctions, drops the 32 shorted dummies and sums capacitors on the same pair of nets, keeping all 2686 fF of Magic's wiring (`signoff run signoff/lpf_integrator.toml`, item pex). With the merged netlist the ota bench at tt gave 33.90 MHz at -40 C in the CI run of commit 87ce59e, and the wiring capacitors were kept.

## A planted layout slip stopped the layout script
The first layout fault planted in the OTA's input array mirrored the strips of its lower row but not its gates. The script then found no room for a riser and stopped, before DRC or LVS could see the slip, and signoff counts a crash as no catch. The fault stays listed as a miss, and a second slip, the recycling mirrors crossed to the wrong folds, is caught by LVS.

## Drawing the sense follower's current from vbp did not move the start-up miss
The start-up miss at ff_hot was taken to come from the vcmsense follower in lpf_bias, whose sink runs from vbn while the filter followers run from vbp. A sink mirrored from a quarter of the filter's feed (8/2 on vbp into a 2/4 diode) left biquad A's first integrator at 1.131 V during the search against 1.133 V before, and ready at 26.7 us (`signoff sim signoff/lpf.toml startup --corner ff_hot`, schematic). The common mode sits 31 mV above vcmref at ff_hot and 29 mV below it at ss_cold, at the search's codes, so the offset follows the OTA bias through the finite gain of the common-mode loop. The change was not kept.

## The extracted OTA fell under 30 MHz at a crossing
With the integrator's extraction in place of its schematic, the OTA reached 32.7 MHz at ss_cold, -40 C (34.0 on the schematic), and 29.995 MHz at ss, 1.62 V, -40 C with low R and C, where calibration lands at code 13 and only the base of the OTA reference is on (`signoff sim crossings/lpf_crossings.toml ota --corner ss_low_rc_cold --at temp=-40`). The base of the reference in lpf_bias was raised from 22 to 24 units, which adds about 8 % of OTA current at that code and 5 % at the centre code. The same run then gave 32.3 MHz, ss_cold 34.0 MHz, and power at tt rose from 3.309 to 3.414 mW (`signoff run`, extracted integrator).

## CI took 37 minutes with the extracted integrator
The first `.ci/run` with the extraction (commit 1a0adc3) took 37 min 26 s on 8 cores against the 25 aimed at; its benches used 15160 core-seconds against 10959 in the schematic run of commit df0b171. The benches' 103 calibration runs dominated, and the runs at the input common mode's two ends repeated the calibration of the same corner and sample, which the input level never reaches. Those runs now measure both ends after one calibration, the long transients use KLU, the two configurations run at once, and the circuit fault is caught by the follower bench instead of the OTA bench. The next run took 19 min 46 s, and the run of commit 728691a 18 min 52 s.

## The replica's low input follower loop is short of margin at a crossing
At ss, 1.62 V, -40 C with low R and C, the shunt loop of the replica's low input follower, at the step string's lowest level, has 58.3 degrees at code 15 against 60 (`signoff sim crossings/lpf_crossings.toml stability --corner ss_low_rc_cold --at temp=-40`, extracted integrator). Low R and C move the zero of the 7.2 kOhm compensation resistor and its capacitor up, which is the likely cause. The follower's compensation sits inside the drawn integrator, so the replica's step levels were moved instead, which set the follower's operating point. A trial on a copy that raised the three levels by half a step (1/36 of vdd) lowered the margin further, and it was not kept. Lowering them by half a step gave 68.1 degrees at worst over every loop, with the replica's input loops at 71.0 to 76.9 (the same command on commit ad0a39f). The levels are now 8.5/18, 9.5/18 and 10.5/18 of vdd. Calibration then lands one code higher at tt and ss_cold, and the corner moves up by about 0.6 %.

## The layout fault's build extracted a layout that no longer matched
The first planted layout fault rebuilt with `make layout`, which also extracts the cell. `signoff extract` refuses a layout that fails LVS, so the build failed and signoff counted the fault as no catch (CI run of commit 1a0adc3). The fault now rebuilds only the GDS (`make build/layout/lpf_integrator.gds`), and LVS catches it.

## The model's first OTA lagged where the transistors lead
The first cut of lpf/model.py treated each OTA as a voltage amplifier of gain omega_t/s, taken from the ota bench's unity crossing. In an integrator that adds phase lag, while a single-stage OTA's feedback capacitor feeds its output directly, a right-half-plane zero that adds lead, and its finite transconductance against the large conductance at biquad A's virtual grounds acts as extra integrating capacitance. The model now takes the transconductance and the OTA's own output load from two unity crossings, the second with 4 pF added on each output, and puts the capacitor's feed-forward into the nodal equations.

## The comparator's decision left its bracket under mismatch
The model bench bisects the time at which an input ramp crossing the reference flips the comparator, within a bracket about the strobe. With 40 ns either side, a mismatch sample of the record runs decided outside it and the run stopped. The bracket is 150 ns either side, and the decision instants of the 48 mismatch samples of `make model-records` lie between -69 and +43 ns.

## At code 0 the fast corner's common mode sat above its window
The start-up row missed at ff_hot with 26.7 us against 20 (CI run of commit 728691a). The waveform showed no glitch at a code step: from ready until the first trial code, 22 us later, the logic held the code at 0, where the OTA reference is only its base, and the common mode of biquad A's first integrator sat at 1.151 V, above the bench's 1.15 V bound. The first trial code brought it to 1.131 V. lpf_sar now holds the code at mid-scale (64) from reset until the search, which is also its first trial, and the same bench gave 2.53 us at ff_hot (`signoff sim signoff/lpf.toml startup --corner ff_hot`, extracted integrator). This was the third attempt on the row.

## The stock clock tree kept toggling after cal_done
With a tree built on clk, the flow's clock tree synthesis placed one sink on each side of the clock gate and balanced the latch against the gated registers with a chain of delay buffers on the ungated side, which kept toggling after cal_done and dominated the logic's power. The tree is now built on the gated net only (CTS_ARGS with -clk_nets), and the hook in flow/post_cts.tcl inserts one kit clock buffer on clk, which also gives OpenSTA a net that it counts switching power on.

## A met row left on the pending list failed CI
Holding the code at mid-scale met the start-up row, but its pending row stayed in signoff/pending, and `signoff run` fails a pending row under which nothing fails (CI run of commit 477f98a, the only failing item). The row was removed, and the next run passed (commit ad0a39f).
