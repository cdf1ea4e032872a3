# Whole-DAC linearity at tt

The figures below come from `signoff sim signoff/dacsteercal.toml dac --corner tt` on the schematic netlists, mismatch samples 1 and 2. The transient deck ran to the end in both samples, and the DC deck did not finish.

## Calibration threshold drifts during the search

After calibration the settled codes 511 and 512 lie 3.26 and 2.53 LSB above the line through codes 0 and 1023 (sample 1), so function_typical is missed. Calibration itself runs as planned: cal_done rises 244 cycles after the first clock edge after reset release, and the trims come out between -2 and +0.5 LSB, both signs present in both samples.

- Cause: the level that each cell is trimmed to falls through the search. With the reference code VOUT sat at 630.20 mV before the sampler opened. VOUT at the end of each cell's search, read from the sample 1 transient, falls from 630.28 mV (cell 0) to 629.41 mV (cell 14), about 1.8 LSB in 22 us. The cells are trimmed in thermometer order, so this ramp turns into a bow of about 3 LSB at mid-scale. A DC operating point of codes 0, 511, 512 and 1023 with the trims found gave the same voltages as the transient within 0.01 mV, and SUM moved by only 0.23 mV from code 0 to full scale, so the amplifier's gain and settling do not cause it.
- The comparator bench (sampler, preamp and latch alone, short pattern) showed 8.8 uV of hold droop over 25 us at tt, far less than this drift. What the whole circuit adds over 225 strobes has not been isolated yet. Drift of the charge on the floating far side of the preamp's coupling capacitors (latch kickback, az switch leakage) and of the held sample are the two candidates left.
- Fix: not made yet. The row stays pending with its figure.

## Corners

The clean-clone CI run reached the end of the transient at every corner and sample. cal_done came at 244 cycles everywhere. The step error at codes 511 and 512 was 0.77 and 0.49 LSB (ff_cold sample 1) at best, and 4.02 and 2.98 LSB (tt sample 2) at worst. The settling figure came out as 3.90 us at every corner. That is the time at which VOUT last left a 0.5 LSB band around its mean over the last 0.5 us of the hold, close to the end of the window, so it reflects ripple or slow drift late in the hold rather than the step response. The two have not been separated yet.

## DC sweep does not converge

The second deck sweeps all 1024 codes with one .dc. With ideal stand-in amplifiers in a scratch copy it took 55 s. With the transistor op-amps nearly every code needs gmin stepping, about 4 s a code. Replacing the op-amp by a stand-in in a scratch copy removed the gmin stepping, and replacing the bias cell did not. Lower reltol, the Sparse solver, a larger gmin, a larger abstol, and a static comparator state (clock low, az low, or sample low) did not help either. The op-amp's DC convergence in this deck is the open item. The sweep is bounded at 600 s, so a dac run that reaches it fails, and the inl, dnl and linked rows stay pending.

## Transient run time

ngspice sets trtol to 1 once XSPICE devices are present. On a 3 us piece of the transient, xtrtol=7 cut the time points from 4800 to 2585, and bypass=1 then cut the analysis time from 61 s to 38 s. With both, the 51 us transient took about 14.5 minutes at tt with two runs side by side.
