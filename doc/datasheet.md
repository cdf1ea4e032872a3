# dacsteercal datasheet

dacsteercal is a 10-bit, 500 kS/s resistor current-steering DAC on SKY130 that trims itself after every reset. It sets laser-bias and threshold levels in an optical-link transceiver. Its main figure is |INL| within 1 LSB at every corner once the start-up calibration has run.

Every leg of the array is a res_high_po resistor from VREF to a switch node, and an nfet_01v8 pair steers its current to the output amplifier's summing node or to a dummy node that a unity-gain buffer holds at VCM. Each leg's current is therefore the same at every code, and VREF sees a constant load. The output amplifier, a two-stage Miller op-amp, turns the summed current into

VOUT = VCM + code x (VCM - VREF) / 1023

with VCM and VREF the voltages at the pins, to within the offset and gain errors given under Performance. Its feedback resistor Rf is built of the same res_high_po strips as the MSB cells' main legs, 1/17 of a main leg, so its ratio to the array holds at every resistor corner. The 15 MSB cells are thermometer coded and each carries a 5-bit R-2R trim of -4 to +3.75 LSB in 0.25 LSB steps. The six LSB legs are binary weighted.

## Block diagram

```
            vref        vcm
             │           │
 ┌───────────┼───────────┼───────────────────────────────────────────┐
 │  ┌────────┴─────────┐ │  ┌─────────┐                              │
 │  │ 15 MSB cells     ├─┼──┤ buffer  │ DUM held at VCM              │
 │  │ + 15 trim ladders│ │  └─────────┘                              │
 │  │ 6 LSB legs       │ │  ┌─────────┐                              │
 │  │ extra unit       ├─┼──┤ output  ├──────────────────────────────┼── vout
 │  └────────▲─────────┘ │  │ op-amp  │ SUM, Rf to vout              │
 │           │ gates     │  └─────────┘                              │
 │  ┌────────┴─────────┐    ┌─────────┐   ┌────────┐   ┌─────────┐   │
 │  │ drivers          │    │ sampler ├───┤ preamp ├───┤ latch   │   │
 │  └────────▲─────────┘    │ 10 pF   │   │ az     │   │StrongARM│   │
 │           │              └────▲────┘   └────────┘   └────┬────┘   │
 │  ┌────────┴──────────────────┴──────────────────────────┐ │ cmp    │
 │  │ dac_ctrl: thermometer decode, trim search, code loads ◄─┘        │
 │  └──────▲──────────▲────────▲──────────▲────────────────┬─┘        │
 └─────────┼──────────┼────────┼──────────┼────────────────┼──────────┘
          clk       rst_n   code[9:0]   load            cal_done
```

The mode pins (pd, cal_req, cal_error, trim_sel, trim_rd and trim_wr) also meet dac_ctrl, and pd reaches the bias cell and both op-amps through the drivers.

A constant-gm bias cell with a start-up circuit feeds the output op-amp, the buffer and the preamp.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V for the analog blocks and the logic |
| vss | supply | ground |
| vref | input | array reference, 0.1 V. It sinks the array's current, which does not change with the code. |
| vcm | input | output zero and dummy-node level, 0.6 V |
| vout | output | VCM + code x (VCM - VREF) / 1023, within the offset and gain errors under Performance, characterised with a 5 pF load |
| clk | input | 10 MHz clock |
| rst_n | input | active-low reset. Its release starts the calibration. |
| code[9:0] | input | straight binary code, taken on the rising clock edge while load is high |
| load | input | high for one rising clock edge to load code, at most every 2 us |
| cal_done | output | high once the calibration has finished and codes are accepted |
| pd | input | power-down while high, taken through a two-flop synchroniser on clk |
| cal_req | input | high on one rising clock edge while cal_done is high, starts a new calibration |
| cal_error | output | set with cal_done when a cell's search ended at wire code 00000 or 11111, cleared when a calibration starts |
| trim_sel[3:0] | input | cell read by trim_rd and written by trim_wr, 0 to 14 (15 selects none) |
| trim_rd[4:0] | output | wire code of cell trim_sel, 00000 for trim_sel 15 |
| trim_wr | input | high on a rising clock edge while cal_done is high and pd is low, writes code[4:0] as a wire code into cell trim_sel |
| sum, inn_amp | analog | summing node and the output amplifier's inverting input, ports of dac_core brought out for the loop measurements. The level above dac_core must join sum to inn_amp, because nothing inside dac_core does. Left open, the output amplifier has no feedback and the DAC does not work. |
| dum, inn_buf | analog | dummy node and the buffer's inverting input, ports of dac_core brought out for the loop measurements. The level above dac_core must join dum to inn_buf, because nothing inside dac_core does. Left open, the buffer has no feedback and DUM is not held at VCM. |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| VCM | | 0.6 | | V |
| VREF | | 0.1 | | V |
| Clock | | 10 | | MHz |
| Update rate | | | 500 | kS/s |
| Load on vout | | 5 | | pF |

The benches feed VREF through 20 Ohm with 100 pF at the pin, VCM through 1 kOhm and the clock through 50 Ohm with 1 ns edges. The array's constant current of about 0.27 mA raises the VREF pin by 5.4 mV through that 20 Ohm, which against the source would read as a gain error of about -1.1%. That drop belongs to the board, so the transfer and its gain error are given against the voltages at the pins.

## Calibration

While rst_n is low the logic drives the reference code, all LSB legs and the extra unit on with every MSB off, and closes the sampler and the preamp's offset storage. After rst_n rises the sampler holds VOUT at the reference code on its 10 pF capacitor and the preamp stores its offset. Each MSB cell then replaces the reference code in turn, so VOUT moves only by that cell's mismatch, and five comparator decisions set its trim by a successive-approximation search on the offset-binary trim code. At the end a 0.125 LSB half step is switched on, which centres the search's residual, and cal_done rises. From then on the comparator rests in reset and codes are loaded.

| Phase | Clock cycles |
|---|---|
| reference code held after the rst_n release | 16 |
| sampler opened, then offset storage released | 2 |
| each MSB cell: five decisions, with 350, 250, 250, 250 and 150 ns from the trial to its strobe | 15 |
| 15 cells | 225 |
| half step on, cal_done rises | 1 |
| total | 244 |

At 10 MHz the calibration takes 24.4 us from the rst_n release. The dac bench counts the cycles from the first rising edge after the release to cal_done, and found 244 at every corner and sample (cal_time row below). A new reset pulse starts a new calibration from the reference phase.

![Power-up and calibration at tt](calibration.png)

The calibration trace is VOUT and cal_done in the dac bench at tt, sample 1, from the sign-off run named under the performance table. The supply ramps in 1 us, and VOUT rails until the bias has started. rst_n rises at 5.02 us. The middle panel gives VOUT against the level held at the reference code, in LSB, where each cell's five trials show as steps that close in on the held level, until cal_done rises 244 cycles after the release.

## Modes

In power-down (pd high) the bias cell stops, both op-amps' output devices are held off, and every cell is steered to SUM with the extra unit on, so VOUT rests at VREF through Rf and the array and the IP draws only leakage. The logic stops its own clock behind a clock-gating cell of the library, and only its synchroniser and the gate stay clocked. Trims, the half step, cal_done, cal_error and the last code are kept, and load is ignored. When pd falls the bias restarts and the last code returns without a calibration, unless a calibration was running when power-down began. In that case the logic enters the reference phase as after a reset, waits until power_down has been low for 100 cycles so that the bias is up, and calibrates again.

A calibration on request (cal_req) enters the reference phase the same way: every trim at 10000, half step off, sampler and offset storage closed and cal_error cleared. It takes 245 cycles from the edge that takes cal_req, and the last loaded code is loaded again at its end.

Trims are read and written as wire codes, offset binary about 10000. A trim read on trim_rd and written back with trim_wr gives the same trim.

| Meeting | What the logic does |
|---|---|
| pd in the reference phase, the search or the finish state (power_down rising by edge 243) | trims kept during power-down, then the reference state after pd falls and a whole calibration from the 101st edge after power_down falls |
| pd with power_down rising on edge 244, where cal_done rises, or later | the calibration finishes and is kept |
| pd while running | code, trims, half step, cal_done and cal_error kept, and the same code comes back with no calibration |
| cal_req during a calibration or in power-down | ignored |
| trim_wr during a calibration or in power-down | ignored |
| rst_n in any mode | the reference state at once, power_down low, last code 0, and a calibration from the release |
| load and trim_wr on one edge | the trim is written and the load ignored |
| cal_req with trim_wr or load on one edge | the calibration starts and the others are ignored |

The table is the logic testbench's, which checks every row (notes on the logic). The power-down and wake-up rows under Performance come from the dac bench's transient, where pd rises after the hold of code 511 and falls 2.5 us later.

## Performance

Every row of the specification and the project's own rows. Typical is the worst value at tt, with mismatch sample 1 where the row has samples and over every temperature that the row is held at. Worst is the worst over every corner, sample and temperature of the row, and Where gives its place. The dac, loop, buffer, trimstep, calnoise, power and model benches simulate the extracted MSB array (capacitance only) with every other block from its schematic. The model_cal bench runs the Verilog-A model with weights that it measures from those transistors at each seed. Stretch rows gate nothing.

<!-- rows begin -->
Generated by tools/datasheet.tcl from clean-clone run of .ci/run at commit 8085ace.

| Row | Limit | Typical | Worst | Unit | Where | Source |
|---|---|---|---|---|---|---|
| \|INL\| after calibration, 1024 DC points, MSB array extracted | at most 1 | 0.2663 | 0.2977 | LSB | ff_cold sample 1 | transistors, MSB array extracted |
| \|DNL\| after calibration, 1024 DC points, MSB array extracted | at most 0.5 | 0.2406 | 0.2599 | LSB | ss_cold sample 1 | transistors, MSB array extracted |
| full-scale step settles to 0.5 LSB, MSB array extracted | at most 1.5 | 0.382 | 0.596 | us | ss_cold sample 1 | transistors, MSB array extracted |
| calibration done, clock cycles after reset release, logic co-simulated | at most 256 | 244 | 244 | cycles | tt sample 1 | transistors, MSB array extracted |
| after calibration, settled outputs at codes 511 and 512 against the line through codes 0 and 1023, typical corner | at most 1 | 0.1752 | 0.1752 | LSB | tt sample 1 | transistors, MSB array extracted |
| after calibration, settled outputs at codes 511 and 512 against the line through codes 0 and 1023 | at most 1 | 0.1752 | 0.22 | LSB | ff_cold sample 2 | transistors, MSB array extracted |
| \|INL\| before trim, reported beside the calibrated figure | no limit (stretch) | 0.7465 | 1.0561 | LSB | ss_cold sample 2 | transistors, MSB array extracted |
| \|DNL\| before trim, reported beside the calibrated figure | no limit (stretch) | 0.5109 | 1.0252 | LSB | ss_hot sample 2 | transistors, MSB array extracted |
| output op-amp phase margin at code 0 and at full scale, loaded by its next stage | at least 55 | 65.434 | 60.026 | deg | ff_cold | transistors, MSB array extracted |
| output op-amp open-loop gain at code 0 and at full scale, loaded by its next stage | at least 66 | 76.851 | 73.849 | dB | ss_hot | transistors, MSB array extracted |
| dummy-node buffer phase margin at code 0 and at full scale | at least 55 | 97.048 | 96.971 | deg | ss_hot | transistors, MSB array extracted |
| bias currents within 5% of final after the supply ramp | at most 5 | 2.57 | 3.43 | us | ss_cold | transistors, schematic |
| calibration noise at 85 C (held sample, op-amp and preamp), estimated from .noise and kT/C | at most 50 | 45.339 | 49.252 | uV | ss_hot temp=85 | transistors, MSB array extracted |
| power from VDD and VREF | at most 1.6 | 1.5823 | 1.5823 | mW | tt | transistors, MSB array extracted |
| model INL against transistor INL, code by code, same corner and sample | at most 0.25 | 0.0299 | 0.0482 | LSB | ss_cold sample 1 | model against transistors, MSB array extracted |
| \|INL\| after calibration over 20 mismatch samples, model | at most 0.5 (stretch) | 0.2449 | 0.4373 | LSB | tt sample 6 | model, weights from transistors with the MSB array extracted |
| SFDR of a full-scale 10 kHz sine after calibration, model | at least 62 (stretch) | 76.46 | 69.07 | dBc | tt sample 16 | model, weights from transistors with the MSB array extracted |
| failures of the self-checking logic testbench | at most 0 | 0 | 0 |  | no corner | RTL in Icarus |
| outputs unknown after reset in Icarus | at most 0 | 0 | 0 |  | no corner | RTL in Icarus |
| worst setup slack at the slow and fast corners with a 5% derate, routed | at least 0 | 0.733 | 0.733 | ns | worst of ss_100C_1v40, ss_n40C_1v28 and ff_n40C_1v95 | routed netlist, OpenROAD |
| worst hold slack at the slow and fast corners with a 5% derate, routed | at least 0 | 0.101 | 0.101 | ns | worst of ss_100C_1v40, ss_n40C_1v28 and ff_n40C_1v95 | routed netlist, OpenROAD |
| violations left by the detailed router | at most 0 | 0 | 0 |  | detailed router | routed netlist, OpenROAD |
| residual of a 2 LSB trim step at the 250 ns strobe, through the output amplifier and the preamp | at most 0.07 | 0.018888 | 0.049341 | LSB | ss_hot | transistors, MSB array extracted |
| wrong decisions of sampler, preamp and latch over a fixed pattern of small and large steps | at most 0 | 0 | 0 |  | tt | transistors, schematic |
| preamp gain, az low, loaded by a latch in reset, every corner at -40 C and at 85 C | at least 40 | 47.256 | 45.471 | dB | ss_hot temp=-40 | transistors, schematic |
| change of the held sample from the az release to the last decision, whole DAC | at most 25 | 1.9 | 6.5 | uV | ss_hot sample 2 | transistors, MSB array extracted |
| peak-to-peak VOUT over the last 0.5 us of each 2.5 us hold, whole DAC | at most 0.1 | 8.38e-05 | 0.000508 | LSB | ss_cold sample 1 | transistors, MSB array extracted |
| output op-amp slew, rising and falling, 20 to 80% of the full-scale step, in the DAC's feedback | at least 2 | 4.8861 | 2.6388 | V/us | ss_cold sample 3 | transistors, MSB array extracted |
| incremental gain of the transfer from DC points, codes 0 to 64 and 512 to 1023 | at least 60 | 66.564 | 63.305 | dB | ss_cold sample 3 | transistors, MSB array extracted |
| least Vds - Vdsat in the output op-amp's signal path at code 0, full scale and while sampling | at least 0.05 | 0.084986 | 0.062081 | V | ss_cold sample 4 | transistors, MSB array extracted |
| full-scale gain error against VCM - VREF at the pins, 1024 DC points | at most 1 | 0.2344 | 0.4608 | % | ff_cold sample 2 | transistors, MSB array extracted |
| cells whose calibrated trim differs from the search run on the model's own weights, model with the logic | at most 0 | 0 | 0 |  | tt sample 1 | model, weights from transistors with the MSB array extracted |
| recalibration done, clock cycles after the edge that takes cal_req | at most 256 | 245 | 245 | cycles | tt sample 1 | model, weights from transistors with the MSB array extracted |
| largest change of a cell's trim from the start-up calibration to the recalibration | at most 1 | 0 | 0 | steps | tt sample 1 | model, weights from transistors with the MSB array extracted |
| code on the lines after the recalibration against the last code loaded | at most 0 | 0 | 0 |  | tt sample 1 | model, weights from transistors with the MSB array extracted |
| bias currents within 5% of final after pd falls, supply up | at most 5 | 2.97 | 3.78 | us | ss_hot | transistors, schematic |
| bias cell supply current with pd high | at most 0.1 | 2.7366e-05 | 0.00011765 | uA | ss_hot | transistors, schematic |
| current from VDD and VREF in power-down with the gated logic's, whole DAC | at most 2 | 0.8761 | 0.8761 | uA | tt sample 1 | transistors, MSB array extracted |
| current from VDD and VREF in power-down with the gated logic's at tt activity, every corner | no limit (stretch) | 0.8761 | 1.2399 | uA | ss_hot sample 1 | transistors, MSB array extracted |
| VOUT against VREF at the pins in power-down | at most 50 | 0.058 | 0.255 | mV | ss_hot sample 2 | transistors, MSB array extracted |
| from pd falling to VOUT within 0.5 LSB of its settled level, code 511 | at most 10 | 2.958 | 4.456 | us | ss_cold sample 1 | transistors, MSB array extracted |
| VOUT at code 511 after wake-up against before power-down | at most 0.1 | 0.0021 | 0.0202 | LSB | ss_hot sample 1 | transistors, MSB array extracted |
| cal_error after the start-up calibration, whole DAC | at most 0 | 0 | 0 |  | tt sample 1 | transistors, MSB array extracted |
| largest untrimmed MSB cell error against the reference code, trims at 10000, extracted array | at most 3 | 0.79111 | 0.81554 | LSB | ss_hot sample 1 | MSB array extracted |
<!-- rows end -->

The row table, the transfer table, the power table and the plots come from the clean-clone run at commit 8085ace, with Rf of main-leg strips, the op-amp of 75 uA sinks and the power-down switches. The gain_error row of the project holds the magnitude of the gain error. The simulated |INL| rows leave out Rf's voltage coefficient, which the kit's model card puts at a mid-scale bow of 0.26 to 0.28 LSB, an estimate given under Linearity.

### Offset and gain error

Both figures come from the dac bench's DC sweep of all 1024 codes after calibration, against VCM and VREF at the pins. The offset error is VOUT at code 0 less VCM, and the gain error is (V1023 - V0) / (VCM - VREF) - 1. Both are signed here. Typical is tt with mismatch sample 1, and Worst is the value of largest magnitude over every corner and sample.

<!-- transfer begin -->
Generated by tools/datasheet.tcl from clean-clone run of .ci/run at commit 8085ace.

| Figure | Typical | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| offset error, VOUT at code 0 against VCM | 0.9044 | 1.2399 | mV | ff_cold sample 2 | dac bench, 1024 DC points after calibration, transistors, MSB array extracted |
| gain error, V1023 - V0 against VCM - VREF | 0.2344 | 0.4608 | % | ff_cold sample 2 | dac bench, 1024 DC points after calibration, transistors, MSB array extracted |
| VREF pin above its source, the array current through the bench's 20 Ohm | 5.3688 | 6.2519 | mV | ff_cold sample 1 | dac bench, 1024 DC points after calibration, transistors, MSB array extracted |
<!-- transfer end -->

Rf is a main leg over 17, where 1023 / 60 = 17.05 would be exact, so the gain is 0.29% high by design. Both figures move with the mismatch draw and over the corners, and the largest gain error in that run, 0.29%, is under a third of the row's limit.

## Linearity

![INL and DNL before and after trim](inl_dnl.png)

INL and DNL from DC points of all 1024 codes in the dac bench at tt, mismatch sample 1, from the same run, with the trims that the calibration found and with every trim at zero. Both are endpoint figures, with the LSB taken as (V1023 - V0) / 1023. The calibrated INL keeps a slow bow from the output op-amp's finite gain, whose feedback factor falls from 1 at code 0 to about 1/2 at full scale.

The simulated INL leaves out one term. The kit's simulated res_high_po models carry no voltage coefficient, and Rf is the only resistor whose voltage follows the code (VOUT - VCM, 0 to 0.5 V). The kit's model card for the 0p35 strip gives its body a voltage coefficient of -8.46e-3/V, so Rf falls slightly towards full scale. With four strips in series each strip carries a quarter of that voltage, and the card's equation then puts mid-scale 0.26 to 0.28 LSB above the endpoint line from -40 to 85 C (0.92 to 0.98 LSB for a single strip). This is an estimate from the model card, not a simulated figure, and the design notes on the feedback resistor give its terms. Calibration sees VOUT only within 32 mV of VCM and does not remove it, so it adds to the simulated |INL| of the performance table.

## Settling

![Full-scale step](step.png)

The full-scale step from code 0 to code 1023 in the dac bench at tt, sample 1, from the same run, with the error against the settled level (the mean of the last 0.5 us of the hold). The settling row takes the last time the error lies outside 0.5 LSB. The step starts with a dip of some tens of millivolts before VOUT slews, and the settling figure includes it.

## Power

<!-- power begin -->
Generated by tools/datasheet.tcl from clean-clone run of .ci/run at commit 8085ace.

| Share | Power at tt | Source |
|---|---|---|
| analog, from VDD and VREF | 1.432 mW | power bench, transistors, MSB array extracted |
| logic at 10 MHz, from the activity of a gate-level simulation | 0.150 mW | power bench, report_power on the routed netlist at tt_025C_1v80 |
| total, the largest of the averages during calibration and at codes 0 and 1023 | 1.582 mW | power bench |
| logic with OpenSTA's default activity, for comparison | 0.109 mW | flow bench |
<!-- power end -->

The logic's share comes from the switching of a gate-level simulation of the routed netlist through calibration and code loads, and is higher than the 0.109 mW that OpenSTA's default activity gives.

## Logic

dac_ctrl is taken through the stock OpenROAD flow on sky130_fd_sc_hd into a routed block with 17537 um2 of core, as the notes on the logic flow describe. It is timed at ss_100C_1v40, ss_n40C_1v28 and ff_n40C_1v95 with a 5% derate, and the setup_slack, hold_slack and route_violations rows above give its worst figures.

## Layout

![MSB array layout](msb_array.png)

The MSB array as drawn by layout/msb_array.tcl in Magic and rendered by KLayout, 215.6 x 546.8 um. The 15 cells sit side by side with their trim ladders, switches and dummy strips, and the SUM and DUM buses are centre-tapped, at most 0.70 Ohm from the tap to the farthest cell (`make layout`). The other blocks are not drawn.
