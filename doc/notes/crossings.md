# Crossings

The locked corners put slow transistors with high resistors and capacitors, and fast transistors with low ones. The specification's ranges also allow the other pairings, so `make crossings` runs the shortest bench of every block once at three crossings, outside CI. tools/crossings.tcl writes one configuration a crossing and project configuration under build/crossings/, each including signoff/dacsteercal.toml or signoff/msb_array.toml and adding the crossing as a corner, runs `signoff sim` on six workers and judges each figure against the project's rows.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | high |
| ff_hot_rc_low | ff | 1.98 V | 85 C | low |

The benches and the blocks they stand for: bias (bias), loop (op-amp as output amplifier), buffer (op-amp as DUM buffer), comparator (sampler, preamp, latch, at the crossing's temperature and at -40 C and 85 C for the preamp gain row), trimstep (drivers, LSB legs and the settling of op-amp and preamp), calnoise (at 85 C, as its row asks) and msb (the extracted MSB array, mismatch samples 1 and 2). The dac bench is not run here.

## Results

From `make crossings` on the merged preamp, op-amp and extracted array: 21 runs in 3.3 minutes, no run failed and no row was missed. Each figure came from `signoff sim build/crossings/CONFIG-CROSSING.toml BENCH --corner CROSSING`.

| Figure | Limit | ss_cold_rc_low | ff_hot_low_supply | ff_hot_rc_low |
|---|---|---|---|---|
| bias.start_us | at most 5 | 2.04 | 3.48 | 1.91 |
| bias.ib_ua | | 5.01 | 4.56 | 7.63 |
| loop.pm_deg (worst of three states) | at least 55 | 59.8 | 69.8 | 64.8 |
| loop.gain_db (worst of two states) | at least 66 | 75.0 | 69.2 | 67.3 |
| loop.gbw_mhz (full scale, code 0) | | 10.0, 11.9 | 5.25, 6.11 | 8.92, 10.0 |
| loop.tail_headroom_v | | 0.26 | 0.59 | 0.85 |
| buffer.pm_deg (worst) | at least 55 | 106.9 | 109.5 | 106.7 |
| comparator.decision_errors | 0 | 0 | 0 | 0 |
| comparator.preamp_gain_db at -40 C, 85 C | at least 40 | 47.1, 44.2 | 51.5, 47.4 | 48.5, 44.6 |
| trimstep.residual_lsb | at most 0.07 | 0.0007 | 0.066 | 0.017 |
| calnoise.noise_uv (85 C) | at most 50 | 42.5 | 43.9 | 39.6 |
| msb.cell_error_lsb (samples 1, 2) | at most 3 | 0.69, 0.76 | 0.85, 0.59 | 0.82, 0.63 |

## Where the margin is thin

- trimstep at ff_hot_low_supply leaves 0.066 LSB against 0.07. Of that residual, 0.025 LSB is still on VOUT at the strobe (vout_residual_lsb), and the rest is the preamp's own settling with its resistors high.
- The op-amp's open-loop gain at ff_hot_rc_low is 67.3 dB at full scale against 66 dB. The op-amp before the corner work had the same margin there (67.1 dB, scratch run at ff, 85 C and 1.98 V).
- The loop's phase margin at ss_cold_rc_low is 59.8 degrees at code 0, the lowest of any run so far, with the GBW at 11.9 MHz.

None of these is a locked condition, and each holds its row. They are recorded here rather than as rows of their own.
