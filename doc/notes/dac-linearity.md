# Whole-DAC linearity

The dac bench powers the whole DAC up, releases reset at 7 us, lets the logic calibrate through d_cosim, and then loads codes 0, 1023, 512 and 511 for 2.5 us each. A second deck then takes DC points of all 1024 codes, once with the trims found and once at zero trim, and tools/linearity.tcl reduces them to endpoint INL and DNL.

## Figures at tt

From `signoff sim signoff/dacsteercal.toml dac --corner tt` on the schematic netlists, mismatch samples 1 and 2.

| Figure | Sample 1 | Sample 2 |
|---|---|---|
| cal_cycles | 244 | 244 |
| trims found (LSB) | -0.75 to +1.00 | -1.00 to +0.75 |
| step_error_lsb (codes 511, 512) | 0.26, 0.27 | 0.01, 0.05 |
| settle_us | 0.90 | 0.80 |
| inl_lsb | 0.30 | 0.17 |
| dnl_lsb | 0.16 | 0.18 |
| inl_untrimmed_lsb | 1.12 | 1.26 |
| dnl_untrimmed_lsb | 1.18 | 0.83 |
| worst repeat of the settled codes by the DC points (LSB) | 0.0013 | 0.0009 |
| run_minutes | 4.8 | 4.5 |

A run before it rebuilt the zero-trim transfer from the trimmed sweep and one DC point at each MSB carry, as the plan allows, and gave the same untrimmed INL and DNL within 0.002 LSB. Once the DC deck took seconds, the bench went back to sweeping the zero-trim transfer in full.

## Calibration threshold drift: device bypass

The first whole-DAC runs put codes 511 and 512 2.5 to 4.0 LSB above the line through codes 0 and 1023. The level that each cell was trimmed to fell by about 1.8 LSB from cell 0 to cell 14, and since the cells are trimmed in thermometer order this ramp became a bow.

- Cause: the transient set `.options bypass=1`. ngspice then skips the evaluation of devices whose terminals look settled, and with it some of their charge, so the 10 pF held sample fell by about 2 uV every clock cycle. The check that the DC points repeat the settled transient codes could not see this, because both decks used the trims that the drifting search had chosen.
- Fix: bypass stays off in the transient. The step error at tt fell to 0.27 LSB at worst.

## Latch kick on VOUT

With the latch clocked on every cycle, each clock edge kicked VOUT by about 0.4 mV through the preamp's input pair, so the settling figure measured the kicks (3.90 us at every corner) rather than the step. The logic now parks the latch in reset outside the 75 decisions (see the logic notes), and the full-scale step settles to 0.5 LSB in 0.80 to 0.90 us at tt.

## DC sweep

- The first DC deck was stopped by a 600 s time-out of its own and no run printed INL or DNL. The time-out is gone, and the deck is bounded by ngspice's iteration counts and the bench's minutes.
- Setting `gminsteps=10 srcsteps=10` to make those counts explicit replaced ngspice's dynamic gmin and source stepping by the fixed-step methods, and the first sweep failed at code 1. Both options were removed again.
- The sign-off start-up file runs ngspice in HSPICE compatibility mode (`ngbehavior=hsa`). In that mode a plain `.dc` solves every point from scratch, so each code needed gmin stepping and took 1 to 4 s. A sweep over a dummy source that changed nothing still needed gmin stepping at every point. With an event-driven instance in the circuit ngspice takes its XSPICE sweep, which starts each point from the last solution, so the deck carries one adc_bridge for that purpose.
- Even then the full dac_core needed about 130 Newton iterations a code. The DC deck now holds dac_path alone (array, both amplifiers, Rf and bias) with its gate lines driven from the swept code. Over codes 449 to 469 at tt it gave the same VOUT as dac_core within 1 nV, in about 5 iterations a code, and the 1024 codes take a few seconds.

## Corners

The clean-clone run of .ci/run at commit c8ad238 (MSB array extracted, other blocks schematic, four corners, samples 1 and 2) met every dac row. cal_done came at 244 cycles everywhere.

| Corner, sample | inl_lsb | dnl_lsb | settle_us | step_error_lsb (511, 512) | inl_untrimmed_lsb | hold_droop_uv | run_minutes |
|---|---|---|---|---|---|---|---|
| tt, 1 | 0.14 | 0.16 | 0.90 | 0.07, 0.13 | 1.00 | 1.7 | 7.1 |
| tt, 2 | 0.25 | 0.21 | 0.79 | 0.16, 0.18 | 1.35 | 1.9 | 6.3 |
| ss_hot, 1 | 0.25 | 0.15 | 1.23 | 0.04, 0.00 | 0.99 | 0.1 | 6.5 |
| ss_hot, 2 | 0.33 | 0.30 | 1.09 | 0.09, 0.16 | 1.34 | 0.1 | 7.1 |
| ss_cold, 1 | 0.19 | 0.21 | 1.32 | 0.07, 0.17 | 0.96 | 1.1 | 6.8 |
| ss_cold, 2 | 0.21 | 0.20 | 1.10 | 0.10, 0.01 | 1.34 | 1.2 | 7.1 |
| ff_cold, 1 | 0.28 | 0.15 | 0.65 | 0.17, 0.27 | 0.98 | 3.2 | 7.7 |
| ff_cold, 2 | 0.20 | 0.19 | 0.57 | 0.10, 0.04 | 1.34 | 3.3 | 7.9 |

The runs took 6.3 to 7.9 minutes with the other benches beside them. The run before the array was drawn, on the schematic array with its estimated wire loads, gave at most 0.30 LSB of INL and 0.22 LSB of DNL, and 1.32 us of settling at ss_cold.

## Held sample and output ripple

The bench prints hold_droop_uv, the change of the held sample (node hold in dac_core) from 50 ns after the last fall of az to 2 ns before the last fall of strobe, the last decision. Both ends are read where VOUT sits at the held level. In the CI run it was 0.1 to 3.3 uV against the project's row of 25 uV, largest at ff_cold.

It also prints vout_ripple_lsb, the peak-to-peak VOUT over the last 0.5 us of each 2.5 us hold, once for each of the four codes. With the latch parked after cal_done it was at most 0.0006 LSB (ss_cold, sample 1) against the project's row of 0.1 LSB. ngspice's devices are silent in the transient, so this is the clock and logic feedthrough alone, not noise.
