# 600 kHz self-calibrating baseband filter

This IP is a fourth-order Butterworth low-pass filter with a 600 kHz corner and 10 dB of passband gain, for the zero-IF receiver of a Bluetooth radio in SKY130. It is two fully differential active-RC Tow-Thomas biquads (Q 0.541 with the gain, then Q 1.307). Every node that drives a resistor does so through a super source follower and a 7-bit R-2R attenuator of gain alpha = 0.45 + k/256, so one code k scales every conductance of the filter at once while Q and gain hold. The amplifiers are single-stage recycling folded cascodes, and there is no capacitor bank. At start-up a replica lossy integrator, a comparator and a SAR search in SystemVerilog compare the replica's time constant with the 16 MHz reference clock and set k, then the replica and comparator power down.

The technique follows "Design of Low-Power Low-Area Tunable Active RC Filters" (Rasekh and Bakhtiar), sections II to IV.

```
              lpf_buffer           biquad A (Q 0.541, +10 dB)          biquad B (Q 1.307)
 inp/inn ─► follower+atten ─R─► integ ─R─► integ ─┬─R─► integ ─R─► integ ─┬─► outp/outn
                                 ▲ └R1┘      │     │      ▲ └R1┘      │     │  (followers)
                                 └────R3─────┘     │      └────R3─────┘     │
 clk ─► lpf_sar ─ code[6:0] to every attenuator ───┴── lpf_replica ─► lpf_comparator ─► lpf_sar
```

## Results

The datasheet, doc/datasheet.md, is the user guide: ports, operating conditions, the calibration sequence, every row at every corner with its source, and the plots. The figures below come from one run of `.ci/run` on a clean clone of commit ad0a39f (2026-12-24) with an empty HOME, which calls `make test` and so `signoff run` on signoff/lpf.toml and signoff/lpf_integrator.toml at once. It took 19 minutes 46 seconds on 8 cores and 152 minutes of CPU time; the run on 2 cores was not made. The integrator is drawn, and every bench that holds it (main, tune, noise, thd, psrr, ota, stability, startup, comparator and model) simulates its capacitance-only extraction inside a schematic of the rest of the filter. The attenuator and follower benches hold only the schematic of lpf_buffer, sar is a logic simulation and flow is the stock OpenROAD flow on the logic. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). signoff/lpf.toml ends in SIGNOFF PASS. signoff/lpf_integrator.toml ends in SIGNOFF OPEN, and its two open items are on the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Corner of the whole filter after start-up (main) | 570 to 630 kHz | 603.9 (code 58) | 616.9 (code 101) | 594.9 (code 20) | extracted integrator |
| Corner after calibration (fc) | 570 to 630 kHz | 609.2 (code 59) | 615.9 (code 101) | 603.3 (code 21) | extracted integrator |
| Corner, worst of 10 mismatch samples | 570 to 630 kHz | 597.2 to 610.8 | | | extracted integrator |
| Passband gain | 9 to 11 dB | 10.14 | 10.05 | 10.13 | extracted integrator |
| Attenuation at 2 MHz | at least 38 dB | 42.58 | 42.30 | 42.84 | extracted integrator |
| THD at 100 kHz, 400 mVpp out | at most -50 dBc | -83.0 | -64.2 | -85.9 | extracted integrator |
| Supply rejection at 1 MHz, worst of 10 samples | at least 40 dB | 55.4 | | | extracted integrator |
| Power, calibration finished | at most 3.6 mW | 3.415 | | | extracted integrator, logic from its routed flow |
| Start-up, dead start and en toggle | at most 20 us | 3.3 | 5.4 | 2.5 | extracted integrator |
| Input noise at 100 kHz, 85 C | at most 80 nV/rtHz | 56.8 | 47.6 | 69.8 | extracted integrator |
| OTA unity-gain bandwidth, -40 and 85 C | at least 30 MHz | 35.7 and 39.1 | 34.0 and 35.9 | 37.5 and 42.3 | extracted integrator |
| Phase margin of every loop, -40 and 85 C | at least 60 deg | 67.0 and 68.5 | 66.0 and 68.9 | 71.8 and 68.6 | extracted integrator |
| Common-mode loop phase margin, -40 and 85 C | at least 45 deg | 70.9 and 75.3 | 67.5 and 85.3 | 74.5 and 71.8 | extracted integrator |
| Model corner against the transistors | at most 3 % | 1.97 | 1.62 | 1.21 | model |
| Logic testbench failures, unknown outputs after reset | 0 | 0 and 0 | | | logic simulation |
| Worst slack at the slow and fast library corners, 5 % derate | at least 0 ns | 0.362 and 0.117 | | | routed logic |
| Violations after detailed routing | 0 | 0 | | | routed logic |
| Drawn integrator: DRC errors, LVS | 0, match | 0, 216 devices and 27 ports | | | layout |

Power at tt by block, from main: bias 0.093 mW, input buffer 0.237, biquad A 1.543, biquad B 1.540, replica and comparator 0.0006 once off, and the logic 0.0014 (1.415 uW, the routed logic's power at the typical liberty with its clock gated, which the flow bench reports and `make flow-record` writes to lpf/logic_power.json), 3.415 mW in all. The model (lpf/model.py) reads the corner 1.2 to 2.0 % below the transistors at the code that calibration finds. Over 1,000 draws of the searches' offsets at each corner, from the covariance of 16 mismatch samples of the replica and comparator, it puts no corner outside 570 to 630 kHz (doc/model_records.md, `make model-records`). The project's own rows (input common mode at both ends, cycle counts, search results, comparator residual, attenuator steps, follower) hold at every corner in the same run and are listed in the datasheet. The crossing corners are run by `make crossings` outside CI and recorded in doc/crossings.md.

## Layout

![The drawn integrator](doc/layout.png)

One integrator is drawn, by the gdstk script layout/lpf_integrator.py (`make layout`, which writes build/layout/lpf_integrator.gds). It holds the OTA with its common-mode feedback and output capacitors, the two super source followers and the two attenuators with the code inverters, in one row from left to right: the positive follower, the OTA, the negative follower (mirrored) and the attenuators. Every port reaches a third-metal track of the channel along the top, where it is labelled. The cell is 328.8 by 105.8 um (0.035 mm2, against 0.04 budgeted).

| Block | Matching drawn |
|---|---|
| OTA input pair | the four input devices (the folding and recycling halves of each side) split in halves over two rows, the lower row mirrored, so that inp and inn share one centroid; two dummy fingers at each row end |
| Recycling mirrors | each mirror's diode fingers between two halves of its output, the two mirrors side by side, dummies at the ends; the eight source resistors in one array, the sides mirrored, with a dummy at each end |
| OTA pairs | output sources, cascodes, correction sinks and the sense pair interdigitated (ABBA), the sense pair in its own n-well on cmtail |
| Followers | each follower device alone in its own deep n-well with its p-tap ring on the output; the sink's diode centred between two halves of the sink, and the sink reference between two halves of the feed, with dummies |
| Attenuators | one array of 86 upright 1.41 um res_high_po segments, every resistor of the positive ladder beside its negative counterpart, a dummy at each end; each bit's four switches on one diffusion beside its leg resistors, dummies at the row ends |

Every NMOS group sits in a p-tap ring on vss and every PMOS group in an n-tap ring on vdd. The cell has no DRC error in the kit's KLayout deck or Magic's full rules, and LVS matches 216 devices and 27 ports (`signoff run signoff/lpf_integrator.toml`). Magic's capacitance-only extraction gives 2686 fF of wiring. It extracts each finger as a transistor of its own, so scripts/reduce_extraction.py merges the fingers of each device into one instance (519 transistors into 116, with 32 shorted dummies dropped), which the benches simulate; the merged netlist keeps all of the wiring capacitance and matches the schematic. The p-well to deep n-well junction of each follower (37 fF over its 5.4 by 11.5 um p-well) is not extracted, so the levels that instantiate lpf_integrator or lpf_buffer carry it.

Every bench that holds lpf_integrator simulates this extraction. The input buffer, the replica's input buffer, lpf_bias, lpf_comparator and the biquads' resistors and capacitors stay schematic, with estimated wire loads at their levels.

## Ports

| Port | Direction | Value |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential, common mode 0.9 to 1.1 V, from a 1 kOhm source per side |
| outp, outn | output | follower outputs of the last integrator, common mode about 0.48 V at tt, 1 pF load per side |
| clk | input | 16 MHz reference clock, 1 ns edges |
| en | input | high to run, low to power down every block; a rising edge starts calibration |
| code[6:0], cal_done | output | applied code, and high once calibration has finished |

## Calibration

After en rises, lpf_sar waits for the bias's ready output and then 352 clock cycles (22 us), so that no decision is made on an unsettled replica. For each bit from the MSB it sets the trial code on every attenuator, holds the replica in reset for 16 cycles (outputs shorted together and inputs shorted together, so each capacitor keeps its common-mode charge), then releases the reset and applies a 0.2 V differential step (0.11 vdd, between 8.5/18 and 10.5/18 of vdd) through the replica's own input buffer. After 12 cycles the comparator decides whether the replica output has passed half of the step, taken from a divider on the replica's input followers. A pass means the time constant is too short, so the bit is cleared. The search runs twice, first with a positive step and then with a negative one. In the second search lpf_sar inverts the decision instead of swapping the comparator inputs, so the offsets of the replica and of the comparator both cancel in the mean of the two results. The mean is applied, cal_done rises about 52 us after en, and the replica and comparator are switched off.

The clock passes a kit clock buffer and reaches lpf_sar through a bridge with one threshold, so it is never unknown, and the SAR's clock is gated once cal_done is high. The mean of the two searches is rounded half up. From ready to cal_done the search takes 762 clock cycles at every corner, which the rows main_cycles and calibration_cycles hold.

The replica's resistors were first sized for omega0 tau = 4.08 from the element values. The whole path (replica, comparator and step timing) runs slow of those values, so the replica's input and feedback resistors are 0.953 of their element-value length (scripts/size_filter.py --replica-trim 0.953), fitted after the clock fix. Calibration then lands near code 58 at tt, where the plan centres it, so that neither search reaches 0 or 127 at any corner, mismatch sample or crossing. The step levels were later lowered by half a step for a follower loop at a crossing, which moved typical to code 59 in the tune bench (58 in main). Until the search starts, the logic holds the code at mid-scale (64).

The OTA reference in lpf_bias is scaled by code[6:2], five binary-weighted copies, so the OTA's transconductance follows alpha/R, which after calibration is C, and its bandwidth holds over corners.


## Design files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: the leaf cells lpf_ota, lpf_follower, lpf_attenuator (written by scripts/gen_attenuator.py), lpf_buffer, lpf_integrator, lpf_bias, lpf_comparator, and the levels lpf_biquad_a, lpf_biquad_b (written by scripts/size_filter.py), lpf_replica, lpf_core, lpf_logic, lpf_top |
| layout/ | lpf_integrator.py, the gdstk script that draws the integrator |
| rtl/ | lpf_sar in SystemVerilog, and the wrapper that ngspice co-simulates through d_cosim with Icarus |
| benches/ | plain ngspice decks: main (the whole filter), startup, attenuator (alpha A_f(k) over all 128 codes), follower |
| lpf/ | the model of the filter (model.py), the measurement code and the command benches: tune, noise, thd and psrr (each calibrates its corner first), ota, stability, comparator and model; logic_power.json, the routed logic's power written by `make flow-record` |
| tests/ | unit tests of the model, the measurement code and scripts, the kit-geometry test of cells/, the logic testbench in tests/sar, and the planted faults in tests/faults |
| flow/ | the stock OpenROAD flow's settings, constraints and post-tree hook for lpf_sar on sky130hd, run by scripts/flow.py (`make flow`) |
| scripts/ | gm/Id tables of the kit devices, the resistor sizing of the biquads and replica, the attenuator generator, the logic's flow, the crossing runs, the model records, the merging of the extraction's fingers, the picture of the layout (`make layout-png`, run inside KLayout) and the datasheet's plots and results table |
| crossings/ | the crossing corners, run by `make crossings` outside CI; results in doc/crossings.md |
| records/ | the model's block simulations with mismatch and over supply and temperature, run by `make model-records` outside CI; results in doc/model_records.md |
| signoff/ | lpf.toml (every row), lpf_integrator.toml (the drawn integrator: DRC, LVS, extraction and the layout faults), the unchanged copy of the specification's limits, and the pending list |
| doc/ | the datasheet (doc/datasheet.md) with its plots, the design review table, the crossing runs, the model records, the design failures met so far and the picture of the layout |

## Using it

The project needs ngspice with its d_cosim code model and Icarus (ivlng), Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout (for the logic's flow), Magic, Netgen and KLayout (which signoff runs on the layout), the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy, gdstk, matplotlib and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending.

Run the whole filter at typical (start-up, both searches, then tones at 100 kHz and 600 kHz) and print its code, corner, gain and power:

```
make demo
```

Pass the tests (unit tests, the logic testbench, the layout and its extraction, and `signoff run` on every configuration in signoff/, then the pending list):

```
make test
```

Both commands install the Python packages they import and build the logic and the layout from source first. `make test` took 19 minutes 46 seconds on 8 cores in the run above. The last whole run, of commit 363d8db on a clean clone with an empty HOME, took 23 minutes 21 seconds and 177 minutes of CPU time on 8 cores with the same figures, within the 25 minutes aimed at; no run on 2 cores was made.

## Planted faults

Each planted fault is a patch in tests/faults whose first lines say that it is a deliberate test bug; signoff applies it to a copy of the project and must see a passing item fail.

| Patch | Slip | Caught by |
|---|---|---|
| sink_reference_on_vbn.patch | the follower's sink reference takes its gate from vbn instead of vbp | follower_gain (signoff/lpf.toml) |
| mirror_crossed.patch | each recycling mirror of the drawn OTA drives the fold of the other side | LVS (signoff/lpf_integrator.toml) |
| input_row_unmirrored.patch | the lower row of the drawn input array mirrors its strips but not its gates | not caught: the layout script stops, which signoff counts as no catch (listed in signoff/pending) |
| attenuator_leg_short.patch | the bit 5 leg of the attenuator keeps one of its two segments, which moves the ladder gains that the model reads | attenuator_step_max (signoff/lpf.toml) |
| second_search_not_inverted.patch | lpf_sar does not invert the second search's decision | sar_bench (signoff/lpf.toml) |

## What is not done yet

The items listed in signoff/pending are open: the OTA row of the drawn integrator's own configuration (its bench calibrates through the undrawn bias, replica input buffer and comparator, so signoff holds it to their schematics; the figure is met), the layout fault that stops the layout script before DRC or LVS can see it, and the DC-offset cancellation loop, a later step of the specification. Only the integrator is drawn; the rest of the filter is simulated as schematic with estimated wire loads.
