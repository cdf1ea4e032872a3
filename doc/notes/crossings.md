# Crossings

The locked corners put slow transistors with high resistors and capacitors, and fast transistors with low ones. The specification's ranges also allow the other pairings, so `make crossings` runs the shortest bench of every block once at three crossings, outside CI. tools/crossings.tcl writes one configuration a crossing and project configuration under build/crossings/, each including signoff/dacsteercal.toml or signoff/msb_array.toml and adding the crossing as a corner, runs `signoff sim` on six workers and judges each figure against the project's rows.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | high |
| ff_hot_rc_low | ff | 1.98 V | 85 C | low |

The benches and the blocks they stand for: bias (bias), loop (op-amp as output amplifier), opamp (the op-amp in the DAC's feedback, mismatch samples 1 to 5), buffer (op-amp as DUM buffer), comparator (sampler, preamp, latch, at the crossing's temperature and at -40 C and 85 C for the preamp gain row), trimstep (drivers, LSB legs and the settling of op-amp and preamp), calnoise (at 85 C, as its row asks) and msb (the extracted MSB array, mismatch samples 1 and 2). The dac bench is not run here; `make montecarlo` runs it at ff, 85 C and 1.62 V with resistors low (see the mismatch notes).

## Results

From `make crossings` at commit 2a6bbf1, with the op-amp of 60 uA sinks, Rf of main-leg strips and the extracted array: 24 runs, two of which (the op-amp bench at both fast and hot crossings) ended with rows missed. Each figure came from `signoff sim build/crossings/CONFIG-CROSSING.toml BENCH --corner CROSSING`.

| Figure | Limit | ss_cold_rc_low | ff_hot_low_supply | ff_hot_rc_low |
|---|---|---|---|---|
| bias.start_us | at most 5 | 2.01 | 3.43 | 1.87 |
| bias.ib_ua (ib_amp) | | 5.01 | 4.56 | 7.63 |
| loop.pm_deg (worst of three states) | at least 55 | 65.4 | 65.9 | 56.1 |
| loop.gain_db (worst of two states) | at least 66 | 77.0 | 76.3 | 78.2 |
| loop.dc_gain_db (code 0 to full scale) | | 71.1 | 67.2 | 67.5 |
| loop.headroom_v (worst state) | | 0.065 | 0.056 | 0.046 |
| opamp.slew_vus (five samples) | at least 2 | 4.36 to 5.79 | 3.07 to 4.60 | 6.54 to 8.86 |
| opamp.dc_gain_db (five samples) | at least 60 | 66.2 to 73.3 | 56.8 to 72.3, 4 of 10 under | 57.7 to 72.4, 4 of 10 under |
| opamp.headroom_v (five samples) | at least 0.05 | 0.055 to 0.072 | 0.050 to 0.068 | 0.039 to 0.057, 11 of 15 under |
| buffer.pm_deg (worst) | at least 55 | 96.3 | 102.0 | 96.9 |
| comparator.decision_errors | 0 | 0 | 0 | 0 |
| trimstep.residual_lsb | at most 0.07 | 0.0007 | 0.048 | 0.012 |
| calnoise.noise_uv (85 C) | at most 50 | 46.7 | 48.3 | 42.1 |
| msb.cell_error_lsb (samples 1, 2) | at most 3 | 0.69, 0.76 | 0.59, 0.85 | 0.63, 0.82 |

## Where the margin is thin or missed

- The op-amp bench misses its gain and headroom rows at both fast and hot crossings. Every short value is in the mirror-side PMOS cascode Mcp_a, whose drop is the loads' source-gate voltage less their own drop, least at fast and hot. The gain of the transfer between codes 0 and 64 falls with it. These cases stand in signoff/pending, and the amplifier notes give the bias attempts.
- The loop's phase margin at ff_hot_rc_low is 56.1 degrees at code 0, with the GBW at 15.5 MHz.
- Calibration noise at ff_hot_low_supply is 48.3 uV against 50 uV, up from 43.9 uV with the op-amp of 40 uA sinks, because the larger sinks and loads add noise outside the input pair.

None of these is a locked condition. The op-amp misses are listed as open items, and the rest hold their rows.
