# Calibration noise

The calnoise bench puts the bias cell, both op-amps, Rf, the array, the drivers and the comparator together in the state of a decision (cell 0 on with trim 10000, sampler open, az low) and runs .noise at 85 C. The figure is sqrt(2) times the noise of one decision, referred to VOUT, combined with the offset-storage kT/C over the gain ahead of the coupling capacitors.

## Attempt 1: bias noise in the amplifiers

The first run gave 100.8 uV at tt (`signoff sim signoff/dacsteercal.toml calnoise --corner tt`), against 50 uV. The VOUT-referred density was 29 nV/rtHz at 1 MHz, where the plan counts 12 nV/rtHz. The device list of .noise at 1 MHz put the bias core (Mn1, Mp1, Mp2, Mn2 and Rset) at the top, ahead of the input pairs.

- Cause: the output sinks of the bias cell shared the gate line of the core, so the core's noise reached the tail and fold currents of the output op-amp and the preamp. Replacing either consumer's bias by an ideal source in a scratch copy of the deck gave 60 uV (preamp) and 80 uV (op-amp), so both paths counted.
- Fix: a 200 kOhm res_high_po and a 2 pF MIM filter the gate line of the three output sinks. With 5 pF the bias bench gave 6.39 us of start-up at tt after the 1 us ramp, and with 3 pF 5.06 us at ss_cold and 5.09 us at ss_hot, both over the 5 us row. With 2 pF it gave 2.59 us at tt and 3.45 us at ss_cold and ss_hot.
- Result: 61.3 uV at tt at 85 C with 2 pF (59.7 uV with 3 pF). The row is still missed and stays pending.

What is left is mostly the white noise of the op-amp input pair, Rf and the preamp's first stage, each near the plan's 7 nV/rtHz or above it (the op-amp measured 9.0 nV/rtHz at tt), integrated over the preamp's noise bandwidth.

A whole `signoff run signoff/dacsteercal.toml` gave 61.3 uV at tt, 48.5 uV at both slow corners and 408.9 uV at ff_cold, all moved to 85 C. At ff_cold the bench reads a preamp gain of 6.3 against 122 at tt, so one decision referred to VOUT is 289 uV. This is the preamp's second stage out of saturation at fast and hot (see the comparator notes), not the amplifiers' white noise. The row stays pending.

## Attempt 2: filters on the amplifiers' bias lines

The device list of .noise at tt and 85 C (scratch copy of the calnoise deck, `noise ... dec 20 10k 1g 1` and the integrated contribution of each device) put the bias cell first after attempt 1, with 26.7 uV of the 43.3 uV decision, ahead of the output op-amp (23.5 uV), the preamp (21.9 uV) and Rf (12.1 uV). The largest single term was the preamp's sink in the bias cell (15.5 uV), followed by the bias core's diode (13.4 uV). Tail current noise reaches the preamp output because the hold-side input is a 10 pF node coupled to the tail through the gate and well capacitance of the input device, while the VOUT side is driven. A 1 uF ideal capacitor on ib_pre alone gave 34.7 uV a decision, and on all three bias outputs 32.3 uV.

- Tried: 500 kOhm of res_high_po and 3.2 pF of MIM on the gate line of the preamp's tails, and the same on the op-amp's mirror gates.
- Figure (scratch runs at 85 C): 51.8 uV at tt with the preamp filter, 48.9 uV with both. ss_hot gave 42.6 uV. At ff_cold moved to 85 C the preamp was still out of saturation (363.6 uV).
- Why it was dropped: both filters delay start-up. The trimstep bench opens the sampler 5 us after the supply ramp, and printed 2.0 LSB at ss_cold and 1.7 LSB at tt, because the preamp tail and the op-amp output were still settling. Filters with 0.2 us time constants still left the op-amp output high for 1 us longer at ss_cold and moved the trimstep residual by the slow settling that followed.

## Attempt 3: preamp band and input wells, op-amp output sink

- Tried: the preamp redesign in the comparator notes (both pairs in the vdd well, loads of 19 um, stage 2 at 16 uA with 300 kOhm loads, two poles of equal frequency set by gate capacitance). In the op-amp, a 170 kOhm and 0.5 pF filter (about 2 MHz) on the gate of the output sink Mpull only, and NMOS cascodes and their replica of 8/1 in two fingers in place of 4/0.5.
- Figure: met at every corner (table below).
- Why: the vdd well removes most of the tail noise coupling, so the preamp needs no bias filter. The two-pole band with gate capacitance brings the noise bandwidth at tt and 85 C from 5.4 to 3.9 MHz and keeps it within 3.9 to 4.8 MHz over the specification corners at 85 C and at ss and -40 C. In the op-amp, bias noise reaches VOUT mainly through the 35 uA output sink, whose current lands on VOUT directly. Filtering only that gate cut 2 to 3 uV from a decision, where filtering the fold sinks alone made it worse (32.0 against 30.3 uV at tt) and slowed start-up. The 4/0.5 cascodes carried 8.7 uV each at ff and 85 C, three quarters of it flicker noise. At 8/1 they carry 5.4 uV each.

| condition | calnoise.decision_uv | calnoise.noise_uv | gain_low | kt_c_uv |
| --- | --- | --- | --- | --- |
| tt, 85 C | 27.9 | 39.4 | 263 | 0.27 |
| ss_hot, 85 C | 30.1 | 42.6 | 231 | 0.29 |
| ss_cold, 85 C | 30.1 | 42.6 | 231 | 0.29 |
| ff_cold, 85 C | 28.1 | 39.7 | 261 | 0.28 |
| ff, 85 C, 1.62 V | 32.3 | 45.7 | 214 | 0.35 |
| ss, -40 C, 1.62 V | 26.8 | 38.0 | 188 | 0.35 |

Commands: `signoff sim signoff/dacsteercal.toml calnoise --corner C --at temp=85` for C in tt, ss_hot, ss_cold and ff_cold, then `--corner ff_cold --at temp=85 --at vdd=1.62` and `--corner ss_cold --at temp=-40`. The last two are crossings outside the row.

At tt and 85 C a decision now splits into the output op-amp 20.1 uV (its input pair 14.0 uV), the preamp 14.6 uV (its input pair 12.6 uV), Rf 11.7 uV, the bias cell 5.5 uV and the MSB cell 2.8 uV. At ss_hot the split is 21.7, 16.5, 12.1, 5.3 and 2.9 uV. The op-amp's input noise at 1 MHz (unity gain, ideal ib at the bias cell's value) went from 9.0 to 8.7 nV/rtHz at tt and from 10.8 to 10.4 nV/rtHz at ss_hot, still above the plan's 7 nV/rtHz.

The bench now instantiates dac_path from spice/dac_core.spice, so Rf and the wiring of the bias cell, both op-amps and the array are the ones the other decks use. dac_path adds its estimated wire loads (100 fF on VOUT, 200 fF on VCM). On the circuit of attempt 1 the change alone moved cal_noise from 61.2543 to 61.2537 uV at tt, from 48.548 to 48.557 uV at ss_hot and from 408.928 to 408.919 uV at ff_cold, all at 85 C (scratch copies of both decks on the same netlists). On the present circuit it moved the figures by 0.02 uV (39.432 to 39.449 uV at tt).

The clean-clone CI run at commit c8ad238, with the extracted MSB array, gave 39.4 uV at tt, 42.6 uV at ss_hot and at ss_cold, and 39.6 uV at ff_cold, all at 85 C, so the row is met at every corner. `make crossings` gave 42.5, 43.9 and 39.6 uV at the three crossings (doc/notes/crossings.md).
