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

Every figure below comes from the schematic (no layout is drawn yet) and from one run of `signoff run signoff/lpf.toml` on these netlists (2026-12-24, 37 minutes on 8 cores). The calibrated benches first run the calibration path and then measure lpf_core at the code that it found. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Corner of the whole filter after start-up (main) | 570 to 630 kHz | 596.5 (code 59) | 614.5 (code 103) | 593.2 (code 22) | main | met |
| Corner after calibration (fc) | 570 to 630 kHz | 598.7 | 613.9 | 595.5 | tune | met |
| Corner, worst of 10 mismatch samples | 570 to 630 kHz | 597.0 to 605.1 | | | tune | met |
| Passband gain | 9 to 11 dB | 9.98 | 9.94 | 9.98 | tune | met |
| Attenuation at 2 MHz | at least 38 dB | 42.98 | 42.39 | 42.96 | tune | met |
| THD at 100 kHz, 400 mVpp out | at most -50 dBc | -79.7 | -70.5 | -79.2 | thd | met |
| Supply rejection at 1 MHz, worst of 10 samples | at least 40 dB | 56.1 | | | psrr | met |
| Power, calibration finished | at most 3.6 mW | 3.50 | | | main | met |
| Start-up, dead start and en toggle | at most 20 us | 3.7 | 6.3 | 3.0 | startup | met |
| Input noise at 100 kHz, 85 C | at most 80 nV/rtHz | 91.1 | 75.1 | 115.3 | noise | pending |
| OTA unity-gain bandwidth, -40 and 85 C | at least 30 MHz | 32.9 and 35.2 | 27.6 and 30.2 | 40.0 and 41.5 | ota | pending |
| Phase margin of every loop, -40 and 85 C | at least 60 deg | 54.2 | 55.3 | 52.2 | stability | pending |
| Common-mode loop phase margin | at least 45 deg | 64.0 | 58.5 | 69.7 | stability | met |
| Logic testbench failures, unknown outputs after reset | 0 | 0 and 0 | | | sar | met |

The 10-sample rows run at tt only. The own rows gain_input_cm and thd_input_cm repeat gain and THD with the input common mode at 0.9 and 1.1 V at every corner (9.92 to 9.99 dB, and -68.5 dBc at worst).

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

The replica's resistors were first sized for omega0 tau = 4.08 from the element values. The calibration path then settled high at tt, because the replica, its comparator and the step timing together run slow, so the replica's two resistors were trimmed in two measured steps (scripts/size_filter.py, `--replica-trim`, 0.954 of the element-value length), after which calibration lands at code 59 at tt.

## Design files

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file: lpf_ota, lpf_follower, lpf_attenuator, lpf_buffer, lpf_integrator, lpf_bias, lpf_comparator (leaf cells), and the levels lpf_replica, lpf_biquad, lpf_core, lpf_logic, lpf_top |
| rtl/ | lpf_sar in SystemVerilog, and the wrapper that ngspice co-simulates through d_cosim with Icarus |
| benches/ | plain ngspice decks: main, ota, startup |
| lpf/ | measurement code and the command benches tune, noise, thd, psrr and stability |
| tests/ | unit tests of the measurement code, and the logic testbench in tests/sar |
| scripts/ | gm/Id tables of the kit devices, and the resistor sizing of the biquads and replica |
| signoff/ | lpf.toml, the unchanged copy of the specification's limits, and the pending list |
| doc/ | design review table and the design failures met so far |

## Using it

The project needs ngspice with its d_cosim code model and Icarus (ivlng), Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending.

Run the whole filter at typical (start-up, both searches, then tones at 100 kHz and 600 kHz) and print its code, corner, gain and power:

```
make demo
```

Pass the tests (unit tests, the logic testbench, and `signoff run` on every configuration in signoff/, then the pending list):

```
make test
```

Both commands install the Python packages they import and build the logic from source first. `make test` took 37 minutes on 8 cores for the run above, longer than the 25 minutes aimed at, because each of the 42 calibrated runs simulates the calibration path for 62 us and each whole-filter run takes about 13 minutes.

## What is not done yet

The rows and parts listed in signoff/pending are open:

- Noise misses at tt and ff_hot. The recycling folded cascode gives 13 nV/rtHz at 100 kHz against the 7 nV/rtHz budgeted.
- The OTA reaches 27.6 MHz at ss_cold and -40 C against 30 MHz.
- The shunt loops of the two followers that drive the outputs and their 1 pF loads have 52 to 57 degrees of phase margin against 60.
- The Python model, the flow of lpf_sar, the drawn integrator and the four planted faults are not built yet.
- PSRR with the input common mode at 0.9 and 1.1 V is not run.
