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

The clean-clone run of .ci/run (schematic netlists, four corners, samples 1 and 2) met every dac row. cal_done came at 244 cycles everywhere. The worst INL was 0.30 LSB (tt, sample 1), the worst DNL 0.22 LSB and the longest settling 1.32 us (both ss_cold, sample 1), and the worst step error at codes 511 and 512 was 0.27 LSB (tt, sample 1). Each of the eight runs took 5.6 to 6.5 minutes with the other benches running beside them.
