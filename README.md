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

RESULTS_TABLE

## Ports

| Port | Direction | Value |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential, common mode 0.9 to 1.1 V, from a 1 kOhm source per side |
| outp, outn | output | follower outputs of the last integrator, common mode near 0.5 V, 1 pF load per side |
| clk | input | 16 MHz reference clock, 1 ns edges |
| en | input | high to run, low to power down every block; a rising edge starts calibration |
| code[6:0], cal_done | output | applied code, and high once calibration has finished |

## Calibration

After en rises, lpf_sar waits for the bias's ready output and then 352 clock cycles (22 us), so that no decision is made on an unsettled replica. For each bit from the MSB it sets the trial code on every attenuator, holds the replica in reset for 16 cycles (outputs shorted together and inputs shorted together, so each capacitor keeps its common-mode charge), then releases the reset and applies a 0.4 V differential step through the replica's own input buffer. After 12 cycles the comparator decides whether the replica output has passed half of the step, taken from a divider on the replica's input followers. A pass means the time constant is too short, so the bit is cleared. The search runs twice, first with a positive step and then with a negative one; in the second search lpf_sar inverts the decision instead of swapping the comparator inputs, so the offsets of the replica and of the comparator both cancel in the mean of the two results. The mean is applied, cal_done rises about 52 us after en, and the replica and comparator are switched off.

The replica's resistors were first sized for omega0 tau = 4.08 from the element values. The whole calibration path then settled 15 codes high at tt (652 kHz), because the replica, its comparator and the step timing together run about 8 % slow, so the replica's two resistors were shortened by that factor (scripts/size_filter.py, `--replica-trim`).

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

Both commands install the Python packages they import and build the logic from source first. `make test` takes about TEST_MINUTES minutes on 8 cores.

## What is not done yet

The rows and parts listed in signoff/pending are open: NOT_DONE
