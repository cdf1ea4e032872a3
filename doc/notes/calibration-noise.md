# Calibration noise

The calnoise bench puts the bias cell, both op-amps, Rf, the array, the drivers and the comparator together in the state of a decision (cell 0 on with trim 10000, sampler open, az low) and runs .noise at 85 C. The figure is sqrt(2) times the noise of one decision, referred to VOUT, combined with the offset-storage kT/C over the gain ahead of the coupling capacitors.

## Attempt 1: bias noise in the amplifiers

The first run gave 100.8 uV at tt (`signoff sim signoff/dacsteercal.toml calnoise --corner tt`), against 50 uV. The VOUT-referred density was 29 nV/rtHz at 1 MHz, where the plan counts 12 nV/rtHz. The device list of .noise at 1 MHz put the bias core (Mn1, Mp1, Mp2, Mn2 and Rset) at the top, ahead of the input pairs.

- Cause: the output sinks of the bias cell shared the gate line of the core, so the core's noise reached the tail and fold currents of the output op-amp and the preamp. Replacing either consumer's bias by an ideal source in a scratch copy of the deck gave 60 uV (preamp) and 80 uV (op-amp), so both paths counted.
- Fix: a 200 kOhm res_high_po and a 2 pF MIM filter the gate line of the three output sinks. With 5 pF the bias bench gave 6.39 us of start-up at tt after the 1 us ramp, and with 3 pF 5.06 us at ss_cold and 5.09 us at ss_hot, both over the 5 us row. With 2 pF it gave 2.59 us at tt and 3.45 us at ss_cold and ss_hot.
- Result: 61.3 uV at tt at 85 C with 2 pF (59.7 uV with 3 pF). The row is still missed and stays pending.

What is left is mostly the white noise of the op-amp input pair, Rf and the preamp's first stage, each near the plan's 7 nV/rtHz or above it (the op-amp measured 9.0 nV/rtHz at tt), integrated over the preamp's noise bandwidth.

A whole `signoff run signoff/dacsteercal.toml` gave 61.3 uV at tt, 48.5 uV at both slow corners and 408.9 uV at ff_cold, all moved to 85 C. At ff_cold the bench reads a preamp gain of 6.3 against 122 at tt, so one decision referred to VOUT is 289 uV. This is the preamp's second stage out of saturation at fast and hot (see the comparator notes), not the amplifiers' white noise. The row stays pending.
