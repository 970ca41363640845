Design review
=============

This table keeps the faults found in the plan of the filter, before and during the first
transistor cut, with the case that fails, its severity, the fix and the test or run that
covers it. Figures name the run that made them; every figure here comes from the schematic.
Runs named ``signoff sim BENCH`` were made with ``signoff sim signoff/lpf.toml BENCH`` at the
corner given. A run marked *not yet* has not been made, and the finding stays open. Figures credited to a block bench come from testbenches run while the block was designed; they are not part of the project or of CI.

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
     - The CMFB reference vcmsense is the source of a follower of the same cell (lpf_follower)
       driven from vcmref, so the OTA output common mode equals vcmref.
     - ``startup`` at every corner holds every OTA output common mode inside 0.85 to 1.15 V.
       Every OTA output common mode (the four filter OTAs and the replica's) settles within 3.7 us at tt, 6.3 us at ss_cold and 3.0 us at ff_hot, the worst of the dead start and the en toggle (``signoff run signoff/lpf.toml``, schematic).
   * - 2
     - A voltage-mode R-2R loads its source by code, so a plain 40 uA follower makes
       alpha A_f(k) step backwards and the SAR land low.
     - misses fc_mismatch
     - Super source follower (38 Ohm out at tt); switch resistance inside each 2R leg.
     - Sweep of alpha A_f(k) over 128 codes with a 7.7 kOhm load, in the buffer's block bench
       (outside CI): steps of 0.44 to 0.85 LSB at tt, 0.46 to 0.78 at ss_cold, 0.36 to 0.98
       at ff_hot. The sweep in the model bench at every corner is *not yet* built (model_fc
       is pending).
   * - 3
     - Follower gains differ with their loads, and the replica's are lighter, so the corner
       and gain land low.
     - misses fc and gain
     - Followers with 38 to 50 Ohm output; the output follower's gain is part of the 10 dB;
       the replica's attenuators carry dummy loads so that they drive the same conductance
       (7.8 kOhm) as the first integrator of biquad A.
     - Follower gain 0.979 to 0.984 over codes and corners (buffer block bench). ``tune`` at
       every corner: 598.7 kHz and 9.98 dB at tt, 613.9 kHz and 9.94 dB at ss_cold, 595.5 kHz and 9.98 dB at ff_hot (``signoff run signoff/lpf.toml``, schematic).
   * - 4
     - Subtracting the attenuator's Ro from each resistor is wrong where one attenuator
       drives two resistors.
     - misses fc and main
     - Each attenuator's resistors are sized as a group, T_k (1 - Ro/T_par), by
       scripts/size_filter.py with Ro = 4.1 kOhm.
     - ``python3 -m lpf.benches.calibrated tune --code 59`` run through signoff at tt, outside CI, gives 598.7 kHz and 9.98 dB against 600 kHz and
       10 dB. The fit of omega0 and Q of each biquad is *not yet* printed.
   * - 5
     - A psrr bench at a fixed code puts the corner at 487 or 766 kHz at the extremes, so the
       ripple reaching the output is off by up to 8 dB.
     - false pass possible
     - ``psrr`` is a command bench that calibrates every corner and sample first.
     - ``psrr`` with 10 mismatch samples at tt, each calibrated first: 56.1 to 66.9 dB (``signoff run signoff/lpf.toml``, schematic).. The run at ss_cold at the fixed code is *not yet* recorded.
   * - 6
     - The noise estimate left out R2 of biquad A, biquad B, the OTA noise's 1/alpha and
       the flicker of the sinks.
     - misses noise
     - 8 pF and 6 pF integrators, every resistor in the budget.
     - ``noise`` at every corner at 85 C: 91.1 nV/rtHz at tt, 75.1 at ss_cold and 115.3 at ff_hot (``signoff run signoff/lpf.toml``, schematic). The fix was not enough: the recycling
       folded cascode gives 13 nV/rtHz at 100 kHz (tt) against the 7 nV/rtHz budgeted, most of
       it from the short recycling mirrors. The row is pending. Each device's share is not
       printed yet.
   * - 7
     - Replica OTA and follower offsets reach the comparator times 2/(alpha A_f), 4.7 % of
       tau at 3 sigma.
     - misses fc at 3 sigma
     - Two searches, a positive and a negative step, and the applied code is their mean.
     - ``tune`` with 10 mismatch samples: codes 59 to 61, corners 597.0 to 605.1 kHz over 10 samples at tt (``signoff run signoff/lpf.toml``, schematic).
   * - 8
     - Inside the integrator the capacitor is feedback, so the loop crosses at 180 to 260 MHz
       with 30 to 40 degrees of margin, hidden by an ota bench with the capacitor to ground.
     - misses stability
     - 0.65 pF on each OTA output places the crossover at 220 to 250 MHz; the stability bench
       breaks each loop at the OTA input with its capacitor kept (two injections).
     - ``stability`` at every corner and both temperatures: integrator loops 60 degrees or more, common-mode loops 58.5 degrees or more; the shunt loops of the two output followers, which carry the 1 pF output loads, have only 52.2 to 57.2 degrees, so the row is pending (``signoff run signoff/lpf.toml``, schematic).
   * - 9
     - The SAR waited 10 us, less than the 20 us start-up row, so a slow start decides the
       MSB on an unsettled replica; re-enabling at full supply was never tested.
     - misses fc and main
     - lpf_sar waits for ready and then 352 cycles; the startup bench toggles en at full
       supply.
     - ``startup`` (dead start and en toggle): Every OTA output common mode (the four filter OTAs and the replica's) settles within 3.7 us at tt, 6.3 us at ss_cold and 3.0 us at ff_hot, the worst of the dead start and the en toggle (``signoff run signoff/lpf.toml``, schematic).. ``main`` at ss_cold:
       code 103, 614.5 kHz, cal_done 54.0 us after the start (``signoff run signoff/lpf.toml``, schematic).
   * - 10
     - A plain folded cascode at the current that the loop needs comes to 3.6 mW.
     - misses power
     - Recycling folded cascode, 247 uA an OTA at tt.
     - ``main`` at tt: 3.50 mW at tt with calibration finished (``signoff run signoff/lpf.toml``, schematic). Followers draw 80 uA each, not the 60 uA planned, so
       the margin is small. Each block's current is taken from its block bench (OTA 247 uA,
       buffer pair 158 uA, bias 118 uA at tt), not printed by ``main``.
   * - A
     - Swapping the comparator inputs in the second search keeps the comparator's own offset
       in the mean: it passes when Vs g + Vr + Vc > 0 and then when Vs g - Vr + Vc > 0.
     - misses fc at 3 sigma
     - The comparator has no input swap. lpf_sar inverts the decision of the second search,
       so both offsets change sign between searches and cancel in the mean.
     - The logic testbench checks the mean of two searches with unequal thresholds in both
       orders (``sar``). ``tune`` with mismatch samples: codes 59 to 61, corners 597.0 to 605.1 kHz over 10 samples at tt (``signoff run signoff/lpf.toml``, schematic).
   * - B
     - The input common mode may sit at 1.1 V while the internal one is 0.90 V, which squeezes
       the input follower and drives 13 uA of common-mode current through the input
       resistors; no bench set the input common mode apart.
     - gain, THD or PSRR may fail in the port range
     - The input buffer is a super source follower with 40 uA of standing shunt current, and
       the rows gain_input_cm, thd_input_cm and psrr_input_cm run gain, THD and PSRR with
       the input at 0.9 and 1.1 V at every corner.
     - Gain at 0.9 and 1.1 V: 9.92 to 9.99 dB at every corner (row gain_input_cm); THD (row thd_input_cm) -68.5 dBc worst (ss_cold, 1.1 V) and -78.5 to -80.0 dBc elsewhere (``signoff run signoff/lpf.toml``, schematic). PSRR at the shifted input common mode is *not yet* run: without mismatch the differential ripple is zero, and the mismatch run at two levels does not fit the CI time, so the case stays on the pending list.
