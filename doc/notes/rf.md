# Feedback resistor

Rf joins VOUT to the centre tap of the SUM bus, where the op-amp's inverting input also joins. It is 17 units in parallel (rf_unit in spice/dac_core.spice). Each unit holds four strings of four res_high_po_0p35 strips in series, every strip of the MSB main leg's own geometry (L = 32.53 um, RM in the msb_cell schematic) and its own instance, so one unit equals one strip and Rf is a main leg over 17.

- The 272 strips have their bodies on vss. Each of the 12 inner nodes of a unit carries an estimated 1 fF for its jumper, and the bars that join the 17 units at VOUT and at SUM carry 20 fF each.
- A main leg is 60 LSB, so the exact ratio would be 1023/60 = 17.05. With 17 the gain is 0.29% high by design.
- Rf/R_leg is fixed by count at every resistor corner, because Rf is made of the legs' own strip.
- Each strip carries a quarter of Rf's voltage, which divides the linear part of the voltage-coefficient bow by four.

## Tracking the array

Rf was one res_high_po_2p85 strip of L = 15.92 um. In the kit's simulated models the sheet value of a strip depends on its width through the poly CD, so a wide strip does not follow the 0p35 legs over the resistor corners, and the full scale moved with the corner.

We checked the ratio with a scratch DC deck (`op` with 0.1 V across each element, mismatch off) that holds one 2p85 strip of L = 15.92 um, one 0p35 strip of L = 32.53 um (R_leg) and the 17 rf_unit instances. It includes the kit's files as signoff's header does at each corner, and the includes match the header.spice of the dac runs below at ss_hot, ss_cold and ff_cold but for the mismatch switch.

| Corner | 2p85 strip (Ohm) | R_leg (Ohm) | Rf of 17 units (Ohm) | R_leg over one 2p85 strip | R_leg over Rf of 17 units |
|---|---|---|---|---|---|
| tt | 1956.5 | 33328.8 | 1960.52 | 17.035 | 17.0000 |
| ss_cold | 2157.8 | 35680.5 | 2098.85 | 16.536 | 17.0000 |
| ss_hot | 2287.4 | 37909.3 | 2229.96 | 16.573 | 17.0000 |
| ff_cold | 1631.7 | 28587.3 | 1681.60 | 17.520 | 17.0000 |

Against tt, Rf/R_leg of the single 2p85 strip moved +3.02% at ss_cold, +2.79% at ss_hot and -2.77% at ff_cold. With the 17 units it holds to the count at every corner. Only mismatch of the strips is left, and it is spread over 272 strips.

The 272 strips are new instances, so every mismatch draw after them in the netlist changed. The zero-trim INL at tt is now 1.4403 LSB at sample 1 and 0.9821 LSB at sample 2, where the run at commit 984df3c gave 0.9981 and 1.3523 LSB.

## Gain and offset error

The dac bench prints both from its trimmed DC sweep, against VCM and VREF at the pins (nodes vcm and vref after the bench's 1 kOhm and 20 Ohm):

- offset_error_mv, VOUT at code 0 less VCM.
- gain_error_signed_pct, (V1023 - V0) / (VCM - VREF) - 1, and gain_error_pct, its magnitude, which the gain_error row holds to at most 1% at tt, ss_hot, ss_cold and ff_cold with samples 1 and 2.
- vref_drop_mv, the VREF pin above its source. The constant array current drops about 5.4 mV across the bench's 20 Ohm, which against the source would be a gain error of about -1.1% that belongs to the board.

These runs were made with the op-amp of 40 uA sinks, before the change recorded in the amplifier notes. At tt, `signoff sim signoff/dacsteercal.toml dac --corner tt -j 2 --out build/signoff/rf.dac` (MSB array extracted, other blocks schematic), with every dac row met:

| Figure | Sample 1 | Sample 2 |
|---|---|---|
| offset_error_mv | -0.5576 | 0.0686 |
| gain_error_signed_pct | 0.1770 | -0.0104 |
| vref_drop_mv | 5.3671 | 5.3567 |
| lsb_mv | 0.4844 | 0.4835 |
| inl_lsb | 0.1350 | 0.1621 |
| dnl_lsb | 0.1508 | 0.2194 |
| settle_us | 0.900 | 0.792 |
| run_minutes | 4.4 | 4.6 |

The same bench at every corner, `signoff sim signoff/dacsteercal.toml dac -j 2 --out build/signoff/rf.dac_corners` at commit 441c55a, repeated the tt figures exactly and met every dac row and the gain_error row:

| Corner and sample | offset_error_mv | gain_error_signed_pct | vref_drop_mv |
|---|---|---|---|
| ss_hot sample 1 | -0.5645 | 0.0157 | 4.7198 |
| ss_hot sample 2 | 0.0691 | -0.1250 | 4.7106 |
| ss_cold sample 1 | -0.4254 | 0.1558 | 5.0121 |
| ss_cold sample 2 | -0.0418 | 0.0557 | 5.0040 |
| ff_cold sample 1 | -0.5449 | 0.2526 | 6.2497 |
| ff_cold sample 2 | 0.0620 | 0.1823 | 6.2378 |

The worst rows of that run were inl 0.2525 LSB (ss_cold sample 2), dnl 0.2577 LSB (ss_hot sample 2), settling 1.296 us (ss_cold sample 1), function 0.2139 LSB (ss_hot sample 2) and gain_error 0.2526% (ff_cold sample 1).

## Voltage coefficient, estimated from the model card

The simulated res_high_po models that signoff loads (libs.tech/combined) carry no voltage coefficient. Their own text keeps the voltage-coefficient model as a comment still to be verified. The model bench shows it. In `signoff sim signoff/dacsteercal.toml model -j 2 --out build/signoff/rf.model` at commit 441c55a, rf_kohm (SUM 10 mV from VOUT) and rf_half_volt_kohm (0.499 V across Rf) agreed within 0.001% at every corner and sample, for example 1.96097 kOhm for both at tt sample 1 and 2.23048 against 2.23047 kOhm at ss_hot sample 1. The model keeps taking Rf from the 10 mV point. model_agreement was met at every corner and sample, at worst 0.0801 LSB at ss_hot sample 1 (0.0599 and 0.0476 LSB at tt).

The kit's model card for the 0p35 strip (libs.ref, sky130_fd_pr__res_high_po_0p35) does carry one. For a strip with V across it, in the card's own equation:

- body: l x rsheet x (1 + vc1 V + vc2 V^2 + vc3 V^3), with rsheet = 1112.41 Ohm/um, vc1 = -8.46e-3/V, vc2 = 1.97e-3/V^2, vc3 = 3.30e-5/V^3, tc1 = 0.514e-3/K and tc2 = 0.122e-5/K^2
- end: rcon = 589.99 Ohm times (1 + u e1 + u^2 e2 + u^3 e3) with u = min(V - 1.7, 0.3), where each end coefficient is the card's raw value (-2.02e-2, 1.55e-1, 4.61e-2) over sqrt(l) and scaled by 1 - 7.1e-3 (T - 30)

We evaluated that equation with a short script, not a simulation. The array current is taken as exactly proportional to the code, because every leg keeps its voltage. VOUT - VCM = Rf(V) x I solves for V at each code with S strips in series, each carrying V/S. The bow is VOUT at code 512 against the line through codes 0 and 1023, in LSB of that line. The card's tnom line is commented out, so the body's temperature terms take ngspice's 27 C (30 C gives the same figures to three decimals). The end terms are the card's only temperature dependence of the coefficient itself, and the body's tc1 and tc2 change the share of the ends.

| S | Rf change to full scale, -40 / 27 / 85 C | Mid-scale bow (LSB), -40 C | 27 C | 85 C |
|---|---|---|---|---|
| 1 | -0.40% / -0.39% / -0.38% | 0.98 | 0.94 | 0.92 |
| 4 | -0.11% / -0.11% / -0.10% | 0.28 | 0.27 | 0.26 |

Mid-scale lies above the endpoint line. At S = 4 the bow is a little more than a quarter of the single strip's, because the positive vc2 term, which partly cancels vc1 for one strip, falls with S squared.

Calibration compares each MSB cell with VOUT within 32 mV of VCM, so it never sees this bow, and the simulated INL rows do not contain it. Added to the worst calibrated |INL| of the corners run above (0.2525 LSB), the estimate gives about 0.53 LSB against the specification's 1 LSB. It is an estimate from the model card and is written so in the datasheet.

## Loop

The strips add capacitance to the substrate along Rf. The scratch deck above, with both ends of each element on one AC source at 1 kHz, gave 529 fF for the 17 units at tt (204 fF of it the inner-node estimates) against 5.4 fF for the 2p85 strip.

`signoff sim signoff/dacsteercal.toml loop -j 2 --out build/signoff/rf.loop_corners` at commit 441c55a, with both loop rows met:

| Corner | pm_deg code 0 | full scale | sampling | gain_db code 0 | full scale |
|---|---|---|---|---|---|
| tt | 62.987 | 107.377 | 67.119 | 89.72 | 77.18 |
| ss_hot | 64.627 | 107.061 | 75.459 | 88.37 | 73.88 |
| ss_cold | 64.277 | 109.229 | 81.373 | 91.12 | 76.76 |
| ff_cold | 63.111 | 107.290 | 64.728 | 91.83 | 78.31 |

The same bench at tt on the tree of commit 102d8bf, before the change, gave 65.556, 108.367 and 68.948 deg and the same gains (89.72 and 77.18 dB). The strips cost 2.6 deg at code 0, and the worst margin, 62.987 deg at tt, keeps 8 deg over the 55 deg limit.

The other benches that hold Rf were run on the same circuit, at every corner of their rows, each with its row met:

- trimstep (`--out build/signoff/rf.trimstep`): residual_lsb at worst 0.0594 LSB at ss_hot against 0.07 LSB, where the run at commit 984df3c gave 0.0613 LSB.
- calnoise (`--out build/signoff/rf.calnoise`): noise_uv at worst 42.643 uV at ss_hot and 85 C against 50 uV, where the run at commit 984df3c gave 42.583 uV.
- buffer (`--out build/signoff/rf.buffer`): pm_deg at worst 107.21 deg at ff_cold, as in the run at commit 984df3c.
- power (`--out build/signoff/rf.power`, tt): total_mw at worst 1.1787 mW against 1.6 mW, as in the run at commit 984df3c.

## Planted faults

`signoff run signoff/dacsteercal.toml --only faults -j 2 --out build/signoff/rf.faults` at commit 18305e6 was stopped once both op-amp faults had finished, because its clean run of the whole specification on one core would have taken hours. The bias and logic faults did not run, and neither of their benches holds Rf.

- opamp_short_cascode: gain_db at full scale 62.0 dB at tt and 60.3 dB at ss_hot against 66 dB, so open_loop_gain fails at every corner.
- opamp_short_cascode_model: inl_error_lsb 0.2359 at tt and 0.2960 at ss_hot, sample 1, against 0.25 LSB. Only ss_hot sample 1 fails, by 0.046 LSB, where the circuit before this change gave 0.2878 at tt. The margin moved with the mismatch draws that the new strips shifted, and the notes on the model record the figures.
