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
