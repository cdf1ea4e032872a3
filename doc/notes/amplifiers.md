# Amplifiers and bias

## Design

One op-amp cell serves as the output amplifier and as the DUM buffer. Its input pair is pfet_01v8_lvt (W/L 240/1), each device in a well tied to the tail, fed by one lvt tail device of 70 uA. The pair folds into degenerated NMOS sinks of 75 uA (half the tail plus a 40 uA fold, so each sink is larger than the whole tail) and NMOS cascodes of 128/1, with a low-voltage PMOS cascode mirror of 128/2 loads and 256/1 cascodes on top. The second stage is an lvt PMOS (W/L 40/0.5) with a 130 uA NMOS sink. A 7.3 pF cap_mim_m3_1 with a 3.8 kOhm res_high_po nulling resistor compensates it. Every bias inside the cell is mirrored from the diode at ib. The fold voltage is set by a replica of the NMOS cascode at twice the cascodes' current density over a 92 kOhm res_high_po strip, and the PMOS cascode gate by a self-cascode of 20/4 over 8/2. The gate of the output sink is fed through about 170 kOhm of res_high_po with 0.5 pF of MIM to vss, because bias noise in that current lands on VOUT directly. The DUM buffer is the same cell on a 2.5 uA ib_buf, so every current in it is a little under half (ib_buf is 2.32 uA at tt).

The bias cell is a beta multiplier (K = 4, 18.5 kOhm res_high_po) with lvt PMOS mirrors. A weak PMOS pull-up and an NMOS kick device start it, and the kick turns off once the NMOS gate line is up. Three copies of the NMOS diode (W/L 4/4) sink the outputs.

| Cell | Ports | Nominal currents at tt |
|---|---|---|
| opamp | inp inn out ib vdd vss pdb | ib 5 uA sunk by the bias cell, 60 bias units from vdd, about 300 uA (the DUM buffer about 140 uA) |
| bias | vdd vss ib_amp ib_buf ib_pre pd pdb | sinks of 5.03 uA (ib_amp, ib_pre) and 2.32 uA (ib_buf) at tt |

PMOS devices other than the input pair are lvt too. A device sweep gave pfet_01v8 at W/L 4/1 and 5 uA a source-gate voltage of 1.18 V at tt and 1.28 V at ss and -40 C. The mirror and output gates would then sit near 0.35 V on a 1.62 V supply, below the NMOS cascodes.

## Results

The table below is for the cell of 60 uA sinks, a 110 uA output sink and a 4.4 kOhm nulling resistor. The present sizes and their figures are under Slew under fresh draws, at the end of these notes. Figures from the clean-clone CI run at commit 2a6bbf1 (`signoff run signoff/dacsteercal.toml`), with the bias cell biasing the op-amps, Rf of main-leg strips and the extracted MSB array in the loops. Gain and GBW are given at code 0 and full scale, phase margin and headroom at code 0, full scale and while sampling. GBW is |A| x f at 100 kHz. The loop, buffer and bias benches run nominal devices; the op-amp bench runs mismatch samples 1 to 5.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| loop gain_db | 92.3, 79.9 | 90.6, 77.5 | 91.2, 76.9 | 94.0, 81.4 |
| loop pm_deg | 63.1, 103.8, 76.0 | 78.6, 109.0, 92.9 | 66.9, 106.3, 85.1 | 57.6, 100.3, 67.7 |
| loop gbw_mhz | 11.0, 9.53 | 7.31, 6.42 | 8.41, 7.05 | 15.2, 13.3 |
| loop dc_gain_db (code 0 to full scale) | 72.7 | 70.8 | 71.4 | 74.0 |
| loop headroom_v (least of three states) | 0.080 | 0.064 | 0.078 | 0.077 |
| loop tail_headroom_v | 0.50 | 0.22 | 0.33 | 0.66 |
| opamp slew_vus (five samples, both edges) | 3.85 to 6.30 | 2.27 to 3.79 | 3.05 to 5.15 | 4.97 to 7.61 |
| opamp dc_gain_db (five samples, both ranges) | 67.6 to 75.7 | 64.9 to 74.3 | 66.6 to 73.5 | 68.9 to 77.2 |
| opamp headroom_v (five samples, three states) | 0.069 to 0.088 | 0.053 to 0.071 | 0.067 to 0.086 | 0.066 to 0.085 |
| buffer pm_deg | 112.5, 100.1 | 110.9, 99.8 | 112.4, 99.9 | 112.9, 100.7 |
| bias start_us (1 us, 100 us) | 2.55, 0 | 3.40, 0 | 3.42, 0 | 1.81, 0 |
| bias ib_ua (ib_amp, ib_buf) | 5.03, 2.32 | 3.26, 1.43 | 4.65, 2.11 | 5.32, 2.47 |

The phase margin at code 0 at ff_cold, 57.6 degrees, is under the plan's aim of 60 degrees and above the 55 degree row. The 1 um input pair and the larger fold and output currents moved the non-dominant poles, and the nulling resistor was left at 4.4 kOhm.

In this run the buffer bench's operating points converged only through ngspice's transient fallback, and so did one of the op-amp bench's (signoff notes it for each), while the loop bench converged directly. Both benches now converge without it.

The buffer bench had met the X-line trap of the tool notes. Its half-step line was the net vdd at node 104 of xcore, which ngspice turned into the local nodes xz.{vdd} and xf.{vdd}, so the half-step gates floated. The bench now ties a net hi to vdd through a 0 V source and uses it for every logic-high line. Its operating points then converge by gmin stepping at every corner, and the phase margins moved by less than 0.3 degrees (`signoff sim signoff/dacsteercal.toml buffer --corner C -j 2`, nominal devices):

| Corner | pm_deg, code 0 and full scale | Before, clean-clone CI run at 2a6bbf1 |
|---|---|---|
| tt | 112.53, 100.08 | 112.5, 100.1 |
| ss_cold | 110.86, 99.75 | 110.9, 99.8 |
| ss_hot | 112.41, 99.89 | 112.4, 99.9 |
| ff_cold | 112.90, 100.94 | 112.9, 100.7 |

tests/xline.test now checks every deck of the project, and every deck a sign-off run writes, for a parameter name at node 100 or later of an X line.

The op-amp bench's case was its DC sweep over codes 512 and 1023 at ss_cold sample 1: the first point of a DC sweep is solved from scratch, and at code 512 dynamic gmin, true gmin and source stepping all failed. A sweep from code 1 fell back at code 1 in sample 4, and one sweep through codes 0, 64, 512 and 1023 fell back at its first point in sample 1, although an operating point at the same state converged by true gmin stepping. With the drivers in the circuit a sweep gains little from the last solution, because a code change fails the sweep's own Newton step from it. The bench now takes the four DC points as operating points of their own, before the headroom points, and the gain from the op plots. No run.log shows the fallback at the four corners, samples 1 to 5 (`signoff sim signoff/dacsteercal.toml opamp --corner C -j 5`), and every figure is the same to the printed digit as in CI at 2a6bbf1 but the upper-range gain at ss_cold sample 1 (71.4356 dB then, 71.4358 dB now). A run takes about 57 s against 85 s.

The hand-deck figures below (noise, swing, VCM step, bias sinks) were taken on the op-amp of 40 uA sinks and were not repeated on the present cell:

- Input-referred noise at 1 MHz from .noise (unity gain, ib from an ideal source at the bias cell's value): 8.7 nV/rtHz at tt, 8.8 at ss_cold, 10.4 at ss_hot, 6.9 at ff_cold. The input pair gave about 6.3 nV/rtHz of it at tt.
- Output swing, taken where the error at SUM reaches 1 mV with Rf in the loop and a test current on SUM: down to 0.53 V at tt and 0.554 V at ss_cold.
- A 10 mV step on VCM at code 0 overshot by 1.3% at tt and ff_cold. The buffer, loaded by 1.84 kOhm and 2 pF, did not overshoot.
- The bias sinks give 5.06 uA with 1.3 V on their outputs and 4.84 uA with 0.3 V at tt. The benches load them with lvt diodes, as in the op-amp.
- With the kick device removed, the bias cell stays at 20 pA. The bias bench then prints the whole window after each ramp as start_us (123 us and 24 us, lower bounds), so the row fails on a figure.

## Loops on the whole core

The loop and buffer benches first loaded the amplifiers with res_high_po strips standing in for the array, a strip and a 10 pF MIM for the sampler, and an estimated SUM capacitance. They now instantiate dac_core, with the drivers, both arrays, the sampler, the preamp and the parked latch, so the amplifiers see the array that is simulated everywhere else and the preamp's input capacitance on VOUT. dac_path and dac_core bring the inverting inputs of the two amplifiers out as ports of their own (inn_amp and inn_buf), beside sum and dum. The level above dac_core joins them, sum to inn_amp and dum to inn_buf, and the loop benches put the Middlebrook probe between them. The amplifier's own supply current is no longer printed by the loop bench, since the core shares one supply. The power bench counts it.

On the op-amp before the corner work, the phase margin at code 0 fell from 74.1 to 68.0 degrees at tt when the whole core replaced the stand-in loads (`signoff sim signoff/dacsteercal.toml loop --corner tt`, schematic array). We did not separate the shares of the preamp, the drivers and the array.

## Design failures

- The loop was first broken with a large inductor and capacitor at the inverting input. The transient that takes the idle current then ran for more than 5 minutes without finishing, because every loop was open in the transient too. The benches now use a Middlebrook probe whose sources are zero at DC and in the transient.
- With bare NMOS fold sinks (W/L 12/2) the noise was 15.3 nV/rtHz at 1 MHz, two thirds of it from the sinks. Their flicker noise still counts at 1 MHz, and the model gives their thermal noise about twice 4kT gm. Longer sinks (W/L 27/8) gave 10.1 nV/rtHz. Resistor sinks were tried and gave 14.2 nV/rtHz, because the cascodes then see only 7.5 kOhm at their sources and add their own noise. Sinks degenerated by 0.2 V of res_high_po gave 8.9 nV/rtHz, and were kept.
- At idle the PMOS cascode on the output side had 0.06 V across it, because the output PMOS (W/L 48/0.5) held the first-stage output at 1.34 V. A smaller output device and a self-cascode bias for the PMOS cascodes fixed it.
- At full scale and ss_cold the open-loop gain fell to 66.3 dB. The output PMOS (W/L 24/0.5) needed 1.02 V of gate drive to source 0.28 mA, which left the NMOS cascode 0.12 V. The device was widened to 32 um and the fold nodes lowered by about 30 mV, which gave 74 dB.
- With a 5.3 kOhm nulling resistor the buffer's phase margin at code 0 was 52 deg at tt and 43 deg at ff_cold. While the buffer sources 0.27 mA, the nulling zero sits far below its crossover, so the loop gain stays between 1.2 and 2 from 10 MHz to 100 MHz and crosses where the parasitic poles act. The resistor was cut to 4.4 kOhm, and the output sink raised from 25 to 35 uA so that the output amplifier at code 0 needs less of the zero.
- An RC filter on the mirror gates (500 kOhm and 3.2 pF) removed the bias noise that reached VOUT, but it held the output high after power-up until 7.5 us at ss_cold, and the trimstep bench, which opens the sampler at 5 us, printed about 2 LSB. Filters of 0.2 us still added 1 us, and a filter on the fold sinks alone made the noise worse. The noise came mostly through the output sink, so only its gate is filtered, with a corner near 2 MHz that settles well before the sampler opens.
- ngspice prints every meas result as "name = value", which the sign-off tool reads as a figure. The benches take crossings, finals and averages with vector operations, so only the named figures are printed.

## Slew, headroom and gain of the transfer

The cell above replaced one with 40 uA sinks, a 5 uA fold, a 35 uA output sink, a 0.5 um input pair and 4/1 and 8/0.5 PMOS mirror devices. That cell met every row at samples 1 and 2, but fresh mismatch draws settled in up to 2.45 us and bowed the INL at ff, 85 C and 1.62 V. The op-amp bench (benches/opamp.sp) was written to find out why. It steps one copy of the whole core between code 0 and full scale, takes slew from 20 to 80% of each edge, the gain of the transfer from DC points, and the least Vds - Vdsat in the signal path at code 0, at full scale and while sampling. The sizes were then chosen from scratch decks of the same core with the op-amp swept at tt, ss_cold and the three crossings.

- **Rising slew.** During a rising step SUM falls about 0.15 V and the inverting-side input device takes the whole tail, but its drain rises until it leaves saturation, so it carries only its own sink's current and the rest of the tail goes to the other device. The output side then pulls the first-stage output down with 2 x I_sink - I_tail, which was 10 uA out of 80 and 70 uA, so a few percent of mismatch moved the slew by tens of percent. The waveforms of one ss_cold draw showed this directly (9.8 uA still in the non-inverting input device while slewing). Sinks of 12 units against a 14-unit tail gave 10 units, 50 uA at tt, which still left the slew on a difference (see Slew under fresh draws).
- **Falling slew.** Once the output PMOS is off, the first stage keeps pushing its slewing current through the Miller capacitor into VOUT, so VOUT falls at (I_pull - I_first)/C_load until the first-stage output reaches the rail, and only then at I_pull/(C_load + Cc). The output sink was 22 units for that reason, 110 uA at tt and about 72 uA at ss_cold, and is now 26 units.
- **Gain of the transfer.** In the loop the code's current flows through Rf into the virtual ground at SUM, so the output stage sees Rf as its load. The incremental gain of the transfer is then about A1 x gm2 x Rf, where gm2 is set by the output device's current: at code 0 that is the sink alone. The loop bench's AC gain at code 0 is taken with no load current and said 67 to 90 dB, while the old cell's transfer gained 60.8 dB between codes 0 and 64 at tt. The larger output sink raises gm2 at low codes, and the 1 um input pair, the 2 um mirror and the 1 um cascodes raise A1, so the transfer now gains 64.9 to 77.2 dB over five mismatch samples at the four locked corners (clean-clone CI run at 2a6bbf1).
- **Headroom at fast and hot.** At ff, 85 C and 1.62 V the output PMOS needs little gate drive at code 0, which lifts the first-stage output to about 0.4 V below vdd and put the output-side PMOS cascode in triode. At ss_cold the PMOS loads need the most drop. The cascode bias sets how the space is shared between the loads and the cascodes, and the mirror-side cascode only gets the loads' source-gate voltage minus their drop. Three self-cascode biases were tried in scratch decks on nominal devices, giving the least Vds - Vdsat at ss_cold and at ff, 85 C, 1.62 V with resistors low:

  | Self-cascode (upper over lower, W/L in um) | ss_cold | ff, 85 C, 1.62 V |
  |---|---|---|
  | 10/2 over 4/1 | 0.054 V (loads) | 0.069 V |
  | 8/2 over 4/1 | 0.065 V | 0.049 V (mirror-side cascode) |
  | 20/4 over 8/2, kept | 0.064 V | 0.048 V (mirror-side cascode) |

  The first bias spread the headroom by about 7 mV over five mismatch samples, most of it from its own small devices, and put ss_cold sample 3 at 0.042 V, so the kept bias uses devices of four times the area and leaves ss_cold the larger share. The locked corners then hold 50 mV under mismatch, and the fast-hot-low-supply crossing does not (see the mismatch notes). A mirror with more room than the low-voltage cascode would be needed there.
- **Cost.** The output amplifier draws about 250 uA from vdd against 137 uA. The DUM buffer, which sources the array's current at code 0 but needs no slew, runs at half bias, so the power at tt stays at 1.32 mW from VDD and VREF (power bench at tt). Calibration noise rose to 46.7 uV at ss_hot and 85 C against 42.6 uV.
- **A stalled bench.** The first op-amp bench stepped the code source itself, which every thermometer and binary line decodes with a step function, so each line switched within picoseconds of the others and ngspice took 16,576 time points in 7 us (3.8 minutes). Each line now takes its level from the DC code and adds a common PWL step with 1 ns edges, which needs 724 points (11 s).

## Slew under fresh draws

The power-down switches take draws from the seeded mismatch sequence, so every device after them drew anew, and the op-amp bench then gave a rising slew of 1.91 V/us at ss_cold sample 1 against the 2 V/us row. We saved the first stage's nodes and device currents of that draw in a scratch copy of the bench's deck (not committed) and read them at idle and halfway up each edge.

- **Rising.** Min_n had 18 mV across it against a Vdsat of 117 mV and carried only its own sink's 29.0 uA. Min_p carried the rest of the 36.8 uA tail, 8.6 uA, so Mcn_b pulled the first-stage output down with 28.3 - 8.6 = 19.6 uA while the mirror side was off. That is 2 x I_sink - I_tail, a difference of currents about twice its size.
- **Units at ss_cold.** At idle the sinks ran at 2.33 uA a unit and the tail at 2.60 uA a unit (27.9 and 36.4 uA), so 12 units of sink against 14 of tail left 7.6 units to slew with instead of 10. A few percent on either side moved the slew by tens of percent.
- **Falling.** Min_p was in triode and Min_n off, the mirror pushed the first-stage output up with 27.4 uA, and VOUT fell at (I_pull - 27.4 uA)/C with I_pull at 50.5 uA. A larger first-stage current therefore costs falling slew unless the output sink grows with it.
- **Linear tail.** The last part of each 20 to 80% edge is already linear settling, so more slewing current buys less than its ratio. Sinks of 14 units with the wider fold devices below slewed with 28 to 32 uA against 19.6 uA, and raised the rising slew of sample 1 from 1.91 to 2.50 V/us only.

With each sink above the tail, the input device that takes the tail stays saturated and the slewing current is the tail itself in both directions, with no difference in it. The sinks are 15 units, so they stay above the 14-unit tail with the sink units 10% low as at ss_cold, and the fold grows from 25 to 40 uA. The fold devices are widened with it to keep their current density, and so their gate-source voltages, the cascode bias and the headroom. The output sink grows to hold the falling slew, and the nulling resistor is cut to win back the phase margin that the wider fold cost.

| Device | Before | After |
|---|---|---|
| Msink_a, Msink_b | 36/2, 12 units (60 uA at tt) | 45/2, 15 units (75 uA) |
| Rdeg_a, Rdeg_b | L 14.05 um | L 11.24 um (0.2 V at 15 units) |
| Mcn_a, Mcn_b | 80/1 | 128/1 |
| Mcp_a, Mcp_b | 160/1 | 256/1 |
| Mload_a, Mload_b | 80/2 | 128/2 |
| Mpull | 66/2, 22 units (110 uA) | 78/2, 26 units (130 uA) |
| Rdeg_pull | L 7.66 um | L 6.485 um |
| Rz | L 3.5 um, about 4.4 kOhm | L 3.0 um, about 3.8 kOhm |

The steps were taken in scratch copies of the bench's decks at ss_cold with the op-amp replaced, the draws unchanged and Rz still at 4.4 kOhm:

| Step | Rising, falling at sample 1 (V/us) | Least headroom, samples 1, 3, 4, 5 (V) | Least gain (dB) |
|---|---|---|---|
| before | 1.91, 2.71 | 0.058 | 65.8 |
| sinks of 14 units | 2.48, 2.17 | 0.028 (Mload_b) | 61.1 |
| and fold devices 1.4 times wider | 2.50, 2.15 | 0.061 | 63.4 |
| and an output sink of 26 units | 2.51, 2.83 | 0.061 | 64.2 |
| sinks of 15 units, fold devices 1.6 times wider, output sink of 26 units (sample 1 only) | 2.77, 2.63 | 0.073 | 64.4 |

The last cell gave 55.28 degrees at code 0 at ff_cold on the loop bench (57.6 before). A scratch sweep of Rz on that cell at ff_cold gave, at code 0 and while sampling:

| Rz length (um) | pm_deg, code 0 | pm_deg, sampling | Crossover at code 0 (MHz) |
|---|---|---|---|
| 4.2 | 47.2 | 66.5 | 28.2 |
| 3.5 | 55.3 | 67.6 | 24.1 |
| 3.0, kept | 60.0 | 66.6 | 21.0 |
| 2.6 | 62.4 | 64.6 | 18.7 |

A shorter strip gives more margin at code 0 but lowers the crossover, and with it the linear part of each edge, so 3.0 um was kept.

The present cell was run at the four corners with `signoff sim signoff/dacsteercal.toml BENCH --corner C --out build/signoff/BENCH_C` at commit 308904f, the op-amp bench with ten samples at ss_cold and ss_hot and five at tt and ff_cold. The op-amp bench figures are for samples 1 to 5, rising and falling slew together. The loop and buffer benches run nominal devices, so their figures before are those of the clean-clone CI run at 2a6bbf1 in the table under Results, which the power-down switches moved by at most 0.013 degrees. The op-amp bench before is the same command at ss_cold on commit f7b7f05 (run base_ss_cold), the other corners of which were not rerun.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| opamp slew_vus, before (f7b7f05) | | 1.91 to 3.75 | | |
| opamp slew_vus | 4.52 to 6.77 | 2.64 to 4.32 | 3.43 to 5.74 | 5.33 to 7.88 |
| opamp dc_gain_db, before (f7b7f05) | | 65.8 to 74.2 | | |
| opamp dc_gain_db | 65.9 to 72.2 | 63.3 to 70.7 | 64.9 to 70.8 | 67.2 to 73.5 |
| opamp headroom_v, before (f7b7f05) | | 0.058 to 0.076 | | |
| opamp headroom_v | 0.076 to 0.085 | 0.062 to 0.073 | 0.074 to 0.083 | 0.074 to 0.083 |
| loop pm_deg (code 0, full scale, sampling) | 65.4, 100.7, 74.5 | 80.7, 104.9, 91.1 | 69.5, 102.6, 84.1 | 60.0, 98.1, 66.6 |
| loop gain_db (code 0, full scale) | 89.1, 76.9 | 87.5, 74.6 | 88.0, 73.8 | 90.7, 78.4 |
| loop gbw_mhz (code 0, full scale) | 11.0, 9.60 | 7.35, 6.46 | 8.47, 7.09 | 15.3, 13.4 |
| loop dc_gain_db | 69.9 | 68.1 | 68.6 | 71.3 |
| loop headroom_v | 0.080 | 0.066 | 0.078 | 0.078 |
| buffer pm_deg (code 0, full scale) | 108.2, 97.0 | 107.1, 97.1 | 108.2, 97.0 | 108.7, 97.8 |

At ss_cold sample 1 the rising slew went from 1.91 to 2.81 V/us and the falling from 2.71 to 2.64 V/us. The gain of the transfer fell by 2.5 to 3.5 dB at ss_cold and the open-loop gain by about 3 dB, which is about what a fold current 1.6 times larger at the same current density costs in the first stage's output resistance. We did not separate the shares. The phase margin at code 0 rose at every corner (57.6 to 60.0 degrees at ff_cold), while the sampling state lost 1 to 1.8 degrees and full scale about 3. No run.log of these runs shows the transient fallback of the operating point, while the run at f7b7f05 used it once, at ss_cold sample 3.

The whole DAC and the noise were run with the same command (runs dac_ss_cold, dac_tt and calnoise, the last at the four corners at 85 C). Every row was met:

| Figure | tt, samples 1 and 2 | ss_cold, samples 1 and 2 |
|---|---|---|
| inl (LSB) | 0.181, 0.261 | 0.233, 0.217 |
| dnl (LSB) | 0.210, 0.156 | 0.227, 0.139 |
| settling (us) | 0.384, 0.354 | 0.602, 0.534 |
| function (LSB, codes 511 and 512) | 0.057, 0.062, 0.248, 0.167 | 0.183, 0.147, 0.202, 0.063 |
| gain_error (%) | 0.404, 0.237 | 0.361, 0.226 |
| hold_droop (uV) | 2.1, 4.7 | 1.3, 2.7 |
| cal_time (cycles) | 244, 244 | 244, 244 |

Calibration noise at 85 C was 45.34 uV at tt, 49.25 uV at ss_hot and at ss_cold (the same condition once moved to 85 C), and 44.15 uV at ff_cold, against 43.08 uV at tt in the power-down notes and 46.76 uV at ss_hot in the datasheet's run. The larger sinks, loads and output sink add noise outside the input pair, so the row keeps only 0.75 uV of margin at ss_hot.

The planted fault opamp_short_cascode was applied to a copy of the project and the op-amp bench run on it at ss_cold and ss_hot. The gain of the transfer fell to 58.21 dB at ss_cold sample 3 (four of ten values under 60 dB) and to 58.91 dB at ss_hot sample 3 (five of ten), so opamp_dc_gain still catches it.

The power bench at tt (run power_tt2, after `make flow`) gave total_mw of 1.5526 mW during calibration, 1.4055 mW of it from VDD, against 1.4376 and 1.2905 mW in the run of the flow notes (Logic through the OpenROAD flow, Logic power from gate-level activity). That is the ten added bias units of the output amplifier and their half-bias copies in the DUM buffer.

The calnoise bench at the fast-hot-low-supply crossing (ff, 85 C, 1.62 V, resistors and capacitors high, in a configuration written as `make crossings` writes it) gave 50.86 uV against 48.3 uV in the crossing notes, so the row's limit of 50 uV is missed there. That crossing is not a locked corner and the row holds at the four corners, but the miss stands in signoff/pending. The cell of 14-unit sinks and 1.4 times wider fold devices above would add less noise and slews at 2.50 V/us at ss_cold sample 1, and has not been run on the calnoise bench. The other benches were not run at the crossings.
