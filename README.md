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

Every figure below comes from the schematic (no layout is drawn yet) and from one run of `.ci/run` on a clean clone of commit df0b171 (2026-12-24), which calls `make test` and so `signoff run signoff/lpf.toml`; it took 23 minutes on 8 cores. The calibrated benches first run the calibration path and then measure lpf_core at the code that it found. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The verdict of that run is SIGNOFF OPEN: every failing item is on the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Corner of the whole filter after start-up (main) | 570 to 630 kHz | 603.4 (code 58) | 609.6 (code 99) | 594.6 (code 20) | main | met |
| Corner after calibration (fc) | 570 to 630 kHz | 601.5 (code 57) | 610.0 (code 99) | 598.0 (code 20) | tune | met |
| Corner, worst of 10 mismatch samples | 570 to 630 kHz | 596.1 to 611.2 | | | tune | met |
| Passband gain | 9 to 11 dB | 10.14 | 10.05 | 10.14 | tune | met |
| Attenuation at 2 MHz | at least 38 dB | 42.95 | 42.57 | 43.06 | tune | met |
| THD at 100 kHz, 400 mVpp out | at most -50 dBc | -85.4 | -65.9 | -89.9 | thd | met |
| Supply rejection at 1 MHz, worst of 10 samples | at least 40 dB | 59.2 | | | psrr | met |
| Power, calibration finished | at most 3.6 mW | 3.229 | | | main | met |
| Start-up, dead start and en toggle | at most 20 us | 3.6 | 6.9 | 26.7 | startup | pending |
| Input noise at 100 kHz, 85 C | at most 80 nV/rtHz | 56.8 | 47.8 | 70.5 | noise | met |
| OTA unity-gain bandwidth, -40 and 85 C | at least 30 MHz | 36.1 and 39.2 | 34.0 and 36.1 | 37.3 and 42.0 | ota | met |
| Phase margin of every loop, -40 and 85 C | at least 60 deg | 66.8 and 69.8 | 67.4 and 67.8 | 72.7 and 70.9 | stability | met |
| Common-mode loop phase margin, -40 and 85 C | at least 45 deg | 67.5 and 73.8 | 61.9 and 75.7 | 69.7 and 68.8 | stability | met |
| Logic testbench failures, unknown outputs after reset | 0 | 0 and 0 | | | sar | met |

Power at tt by block, from main: bias 0.092 mW, input buffer 0.242, biquad A 1.446, biquad B 1.447, replica and comparator 0.0005 once off, logic 0.0009 (an estimate from the kit's typical liberty, scripts/logic_power.py, until the logic's flow reports power), 3.229 mW in all. Start-up misses at ff_hot: the common mode of biquad A's first integrator settles at 1.133 V and crosses the bench's 1.15 V bound for about 40 ns during calibration.

The project's own rows hold at every corner in the same run: gain and THD with the input common mode at 0.9 and 1.1 V (9.97 to 10.14 dB, -64.95 dBc at worst), PSRR at both levels (59.2 dB at worst of 10 samples), 762 clock cycles from ready to cal_done in main and in every calibration, both search results between 1 and 126 (20 to 99, and 42 to 76 over the mismatch samples), the comparator residual after the two searches (at most 0.48 mV over 10 samples at each corner, against 0.9), the steps of alpha A_f(k) over all 128 codes (0.91 to 1.08 LSB, against 1.1), and the follower's gain (0.9948 at least), output resistance (10.0 Ohm at 100 kHz and 61 Ohm at 1 MHz at worst), sink margin (0.126 V at least) and current (66.9 uA at tt). The 10-sample rows of the filter run at tt only. The crossing corners (1.62 V with mixed process, resistor and capacitor corners) are run by `make crossings` outside CI and recorded in doc/crossings.md; all 20 runs met their rows there.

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

After en rises, lpf_sar waits for the bias's ready output and then 352 clock cycles (22 us), so that no decision is made on an unsettled replica. For each bit from the MSB it sets the trial code on every attenuator, holds the replica in reset for 16 cycles (outputs shorted together and inputs shorted together, so each capacitor keeps its common-mode charge), then releases the reset and applies a 0.2 V differential step (0.11 vdd) through the replica's own input buffer. After 12 cycles the comparator decides whether the replica output has passed half of the step, taken from a divider on the replica's input followers. A pass means the time constant is too short, so the bit is cleared. The search runs twice, first with a positive step and then with a negative one. In the second search lpf_sar inverts the decision instead of swapping the comparator inputs, so the offsets of the replica and of the comparator both cancel in the mean of the two results. The mean is applied, cal_done rises about 52 us after en, and the replica and comparator are switched off.

The clock passes a kit clock buffer and reaches lpf_sar through a bridge with one threshold, so it is never unknown, and the SAR's clock is gated once cal_done is high. The mean of the two searches is rounded half up. From ready to cal_done the search takes 762 clock cycles at every corner, which the rows main_cycles and calibration_cycles hold.

The replica's resistors were first sized for omega0 tau = 4.08 from the element values. The whole path (replica, comparator and step timing) runs slow of those values, so the replica's input and feedback resistors are 0.953 of their element-value length (scripts/size_filter.py --replica-trim 0.953), fitted after the clock fix. Calibration then lands near code 58 at tt, where the plan centres it, so that neither search reaches 0 or 127 at any corner, mismatch sample or crossing.

The OTA reference in lpf_bias is scaled by code[6:2], five binary-weighted copies, so the OTA's transconductance follows alpha/R, which after calibration is C, and its bandwidth holds over corners.


## Design files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: the leaf cells lpf_ota, lpf_follower, lpf_attenuator, lpf_buffer, lpf_integrator, lpf_bias, lpf_comparator, and the levels lpf_biquad_a, lpf_biquad_b (written by scripts/size_filter.py), lpf_replica, lpf_core, lpf_logic, lpf_top |
| rtl/ | lpf_sar in SystemVerilog, and the wrapper that ngspice co-simulates through d_cosim with Icarus |
| benches/ | plain ngspice decks: main (the whole filter), startup, attenuator (alpha A_f(k) over all 128 codes), follower |
| lpf/ | measurement code and the command benches: tune, noise, thd and psrr (each calibrates its corner first), ota, stability and comparator |
| tests/ | unit tests of the measurement code and scripts, the kit-geometry test of cells/, and the logic testbench in tests/sar |
| scripts/ | gm/Id tables of the kit devices, the resistor sizing of the biquads and replica, the attenuator generator, the logic power estimate and the crossing runs |
| crossings/ | the crossing corners, run by `make crossings` outside CI; results in doc/crossings.md |
| signoff/ | lpf.toml, the unchanged copy of the specification's limits, and the pending list |
| doc/ | design review table, crossing runs and the design failures met so far |

## Using it

The project needs ngspice with its d_cosim code model and Icarus (ivlng), Icarus Verilog, Yosys (for the logic power estimate), the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending.

Run the whole filter at typical (start-up, both searches, then tones at 100 kHz and 600 kHz) and print its code, corner, gain and power:

```
make demo
```

Pass the tests (unit tests, the logic testbench, and `signoff run` on every configuration in signoff/, then the pending list):

```
make test
```

Both commands install the Python packages they import and build the logic from source first. `make test` took 23 minutes on 8 cores in the run above, within the 25 minutes aimed at.

## What is not done yet

The items listed in signoff/pending are open: the start-up row at ff_hot (26.7 us against 20, above), the Python model of the filter (so model_fc has no bench), the OpenROAD flow of lpf_sar (slack_slow, slack_fast, route), the drawn and extracted integrator, the four planted faults, the datasheet and the DC-offset cancellation loop, a later step of the specification. Every figure above is from the schematic. At the crossing of slow transistors with low R and C the OTA reaches 30.9 MHz, which meets the 30 MHz row but leaves nothing for extraction. The logic's power is an estimate from the kit's typical liberty until its flow reports power.
