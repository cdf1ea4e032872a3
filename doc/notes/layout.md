# MSB array layout

The MSB array is drawn by layout/msb_array.tcl, which Magic runs in batch with the kit's rc file. The script paints every device of the xschem netlist of msb_array with box and paint commands in Tcl loops, prints the floorplan, gradient and bus figures, writes build/layout/msb_array.gds, and extracts the netlist that the benches simulate. `make layout` runs it (about 4 s) and then draws doc/msb_array.png from the GDS with KLayout (tools/layout_png.py). The build fails if either bus is above 1 Ohm.

Each of the 15 cells is a column of ten strip columns at 1.4 um pitch over its own switches. The cells stand side by side, so a vertical gradient moves them all alike, and two dummy columns close each end of the row.

## Floorplan

From `make layout`. Every block spans the whole width of 215.6 um (15 cells of 14 um and 2.8 um of dummies at each end). The array is 215.6 x 546.8 um, 0.118 mm2.

| Block, bottom to top | Height (um) | Contents |
|---|---|---|
| gate line ends | 3.6 | 180 gate lines ending on metal2 at the bottom edge, substrate tap, halfp and halfn buses on metal3 |
| trim switches | 7.6 | six nfet pairs (W=1) a cell, jogs of the legs on metal3, DUM bus above |
| main switches | 13.8 | MMN, the sw bar, MMP (W=92, 16 fingers each), SUM bus over MMP and DUM bus over MMN |
| tap and leg jogs | 4.6 | second substrate tap, jogs from the strip columns to the channel beside the switches |
| strip field | 509.9 | 150 strip columns and 4 dummy columns |
| ladder tracks | 7.3 | node tracks of each ladder, 3 um vref bus |

The columns of a cell, left to right:

| Column | Strips | Top end | Bottom end |
|---|---|---|---|
| 0 | RL4 | vref | leg4 |
| 1 | RS2 over RS3 | vref | node3 (node2 between them) |
| 2 | RS5 over RS4 | node5 | node3 (node4 between them) |
| 3, 4 | RL3, RL2 | node2, node3 | leg3, leg2 |
| 5 | RS6 over RM | node5 | sw (RM top is vref, RS6 bottom is node6) |
| 6 to 9 | RL1, RL0, RLH, RLT | node4, node5, node6, node6 | leg1, leg0, legh, dum |

Every resistor is one straight strip of its full length, with the kit's 2.16 um xpc heads, so the extraction has the schematic's 199 strips and sizes. The mid and bottom joints of the ladder reach the top tracks through metal2 straps that run over the field between columns. The legs, RM's bottom and RLT's bottom drop on metal2 through a channel beside the main switches, which carry no other vertical wiring.

| Layer | Use |
|---|---|
| li, metal1 | device contacts, strip heads, gate bars, sw bars, taps |
| metal2 | vertical: straps, legs, gate lines, drain plates of the main switches |
| metal3 | horizontal: ladder and leg tracks, halfp, halfn, vref bus, drain plates |
| metal4 | SUM and DUM buses |

## Placement and gradients

Thermometer cell k sits at column position 11 3 4 14 6 1 8 12 7 0 9 5 13 2 10 (k = 0 to 14). The order was picked to keep the running sum of linear and quadratic position offsets small along the code, so the cells do not walk across the array.

The script takes each cell's shift as g (60 x_RM + 4 x_ladder) for a linear gradient g, with the ladder at the centroid of its strip currents at trim 10000, and prints from `make layout`:

```
gradient x: 1 %/mm moves cell 3 by 0.0627 LSB, 0.0358 LSB summed along the code; 60 %/mm would use the 3.75 LSB trim
gradient y: 1 %/mm moves every cell alike (worst shift 0.0000 LSB)
```

We kept the main strip at 0.35 um. The untrimmed cell errors of the extracted array are at most 0.82 LSB (below), which leaves most of the trim range for the op-amp and comparator terms.

## SUM and DUM buses

Both buses are metal4 along the switch row and are tapped at the centre, where the ports sum and dum are labelled and where Rf and the op-amp input join. The script adds the bus from the tap to the far side of the farthest switch and the via stack down to that switch's metal1 drains (via3 and via2 plates, via1 on the 9 drain strips). It uses the high-resistance corner of the kit's Magic technology file (metal4 56 mOhm/sq, 8 Ohm a via3 or via2 cut, 15 Ohm a via1 cut) and counts cuts as that file's GDS rules place them. The counts match the GDS (153, 280 and 266 cuts under one MMP).

```
bus sum: 0.70 Ohm from the tap to cell 9 (104.5 um of 10.75 um metal4, 0.16 Ohm of vias)
bus dum: 0.58 Ohm from the tap to cell 9 (104.5 um of 13.95 um metal4, 0.16 Ohm of vias)
```

## Extraction for simulation

Magic extracts each main switch as 16 fingers, so the sign-off tool's own extraction holds 660 transistors where the schematic has 210. The script therefore extracts the array itself after painting, with the fingers merged (M=16) and coupling capacitors under 0.5 fF left out, and both configurations name that netlist (`extracted`). It holds 199 strips, 210 transistors and 848 capacitors. The tool checks it against the schematic and counts 3571 fF of wiring, 95% of the 3766 fF of its own extraction. No net above 5 fF loses more than 1 fF.

| Net | Extracted wiring (fF) | Estimate it replaces (fF) |
|---|---|---|
| sum | 447 | 600 |
| dum | 580 | 600 |
| vref | 680 | 300 |
| each cell's ladder, leg and sw nodes | 5 to 51 | 3 to 10 |

The estimated wire loads (CW) are gone from xschem/msb_cell.sch and xschem/msb_array.sch. The schematic also gains RD3 and RD4, the two ladder-length dummies drawn beside the outer cells, tied to vss like RD1 and RD2, so that LVS matches. Magic warns that these four dummies miss a terminal, because both ends are vss, and LVS drops them as shorted dummies.

## Sign-off of the array

`signoff run signoff/msb_array.toml` (kind analog, the four locked corners) ends in SIGNOFF PASS in 11 s.

| Check | Result | Time |
|---|---|---|
| drc | KLayout deck (front end, back end, off-grid, one thread) and Magic's full rules, no violation | 10 s |
| lvs | 409 devices and 186 ports match | 8 s |
| pex | 3571 fF of wiring in the array's netlist | 7 s |
| spec msb_cell_error | met at every corner and sample | 10 s |

The msb bench (benches/msb.sp) holds SUM and DUM at VCM through its own zero-volt meters, feeds VREF through 20 Ohm and 100 pF, and takes DC points of the reference code (all LSB legs and the extra unit, from the lsb_legs schematic) and of each cell alone, all trims at 10000 and the half step off. A cell's error is its SUM current less the reference current, in units of the reference current / 64.

| Corner | msb.cell_error_lsb, sample 1 | sample 2 | spread, sample 1 | sample 2 |
|---|---|---|---|---|
| tt | 0.791 | 0.651 | 1.345 | 1.172 |
| ss_hot | 0.816 | 0.624 | 1.349 | 1.175 |
| ss_cold | 0.742 | 0.703 | 1.358 | 1.169 |
| ff_cold | 0.745 | 0.701 | 1.345 | 1.167 |

## Whole-DAC benches with the extracted array

signoff/dacsteercal.toml gives msb_array its layout, so every bench that instantiates the array simulates the extraction. Runs at tt with `signoff sim signoff/dacsteercal.toml BENCH --corner tt`, against the same command on the schematic before this change:

| Figure | Schematic | Extracted | Change |
|---|---|---|---|
| trimstep.residual_lsb | 0.019191 | 0.019085 | -0.0001 |
| trimstep.step_mv | 0.964 | 0.9644 | +0.0004 |
| loop.pm_deg | 74.13 to 120.27 | 74.13 to 120.27 | none |
| loop.gain_db | 89.12, 76.19 | 89.12, 76.19 | none |
| calnoise.noise_uv (85 C) | 61.25 | 61.20 | -0.05 |

The loop bench of that time did not instantiate the array. It stood in strips for it and 1 pF for the SUM bus and switches, so its figures could not move. The loop and buffer benches now instantiate dac_core and with it the extracted array (see the amplifier notes). The extraction puts 0.45 pF of wiring on SUM.

The trimstep transient took 34.2 s on the extracted array and 33.2 s on the schematic (ngspice alone on the two decks of these runs, side by side).

## Design failures

- **Second build painted over the first.** Magic's `load` reads msb_array.mag from the working folder when it exists, so a second build drew every device on top of the first, and the full rules reported 3405 errors. The script now deletes that file before loading, and `make layout` empties build/layout.
- **Metal2 spacing at the legh landing.** The via2 pad on the leg of the sixth trim pair came 0.135 um from the leg1 line in the channel, 16 markers a cell. The trim pairs moved 0.1 um to the left.
- **Metal3 area at the dum landing.** The via pads where RLT's line lands on the DUM bus had 0.16 um2 of metal3 against 0.24 um2. A 0.5 um square pad was added.
- **The row ran at tt only.** With samples = 2 and no corners the tool runs the typical corner alone. The row now lists the four corners.
- **Simulation grew.** The tool's own extraction has 16 transistors for each main switch (660 in all against 210) and 3037 capacitors, and the first trimstep run on it took 85 s where the schematic had taken 32 s. Run side by side with the schematic deck, the transient took 78 s against 47 s with the fingers merged and every capacitor kept, 49 s against 41 s with couplings from 0.1 fF, and 45 s against 44 s with couplings from 0.5 fF. The build now writes that last netlist.
- **Strips missing from the script's extraction.** Extracted in the session that painted it, the array came out with no res_high_po device, and the tool refused the netlist (0 strips in the layout, 195 in the schematic). The same cell read back from disk extracts all 199, so the script reads it back (`flush`) before extracting.

## Whole DAC in CI

The clean-clone CI run at commit c8ad238 simulated the extraction in every bench that holds the array, at the four corners and both samples. Every dac row was met (INL at most 0.33 LSB, DNL at most 0.30 LSB, settling at most 1.32 us, doc/notes/dac-linearity.md), power was 1.18 mW at tt, and `signoff run signoff/msb_array.toml` passed with cell errors of 0.62 to 0.82 LSB. The planted layout fault narrow_sum_bus (tests/faults/narrow_sum_bus.patch, a SUM bus of 3 um) made `make layout` print `bus sum: 2.11 Ohm` and `bus sum: above 1 Ohm` and fail, and the faults check passed on it.

## Not run here

- Antenna and density rules, which the tool does not run on this cell.
