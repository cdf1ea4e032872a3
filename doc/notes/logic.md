# Logic co-simulation wrapper

The calibration logic runs in ngspice through d_cosim on a Verilator build of `dac_ctrl_cosim`. SPICE sees one 14-bit input vector and one 102-bit output vector. The bit order is in the tables below, most significant bit first, which is the order of the nodes on the d_cosim instance line.

| Input position | Signal |
|---|---|
| 0 | cmp |
| 1 | load |
| 2 to 11 | code[9] to code[0] |
| 12 | rst_n |
| 13 | clk |

| Output position | Signal |
|---|---|
| 0 | strobe |
| 1 | cal_done |
| 2 | az |
| 3 | sample |
| 4 | half |
| 5 to 79 | trim[74] to trim[0] |
| 80 | extra |
| 81 to 86 | lsb[5] to lsb[0] |
| 87 to 101 | msb[14] to msb[0] |

## Latch strobe

The latch is clocked by strobe, which is clk OR park. park is a flop on the rising clock edge that is low only in the last cycle of each decision, so the latch fires once a decision, 75 times in a calibration, on the falling edge before the edge that reads cmp. It rests in reset in the reference phase, at the az release and from cal_done on, and a new reset starts a new calibration from the reference phase. park changes only while clk is high, so strobe has no glitch. A scratch Icarus run of dac_ctrl with a random cmp counted 75 falling edges of strobe before cal_done, none in the 50 cycles after it, and no rise of strobe while clk was low. The logic testbench below now checks each of these in every calibration it runs. The drivers cell buffers strobe, sample and az with inverter pairs before they reach the latch, the sampler and the preamp.

We first clocked the latch from clk on every cycle. Each reset then kicked VOUT through the preamp's input pair, about 0.4 mV at every clock edge after calibration, and the latch's regeneration took about 80 of the 95 time points of each clock cycle in the dac transient. A scratch copy of the deck at tt with the latch held in reset ran the first 6 us in 16 s of analysis time instead of 64 s.

## Wide output port

We first gave the wrapper a single wide `dout` port. That build fails in the shim that the ngspice vlnggen script compiles, because the shim only handles ports that Verilator stores as one integer. A port wider than 64 bits becomes `VL_OUTW` with an extra argument and the shim does not compile, and a port of 33 to 64 bits compiles but loses its upper bits, since the shim shifts an `int` (a 40-bit test port read bit 39 as low while it was high).

The wrapper therefore splits `dout` into four ports of 27, 25, 25 and 25 bits. Verilator lists the ports in its header grouped by C type, so ports of mixed widths come out reordered. Every slice is between 17 and 32 bits, so all four are of one type and keep their declaration order, and the flat vector seen by ngspice is still `dout[100:0]`. The build script compares the generated port lists with the expected ones and stops if they differ. With a 5-bit last slice, the check fails as intended because that slice moves to the front of the output vector.

## Build notes

- vlnggen derives the library name from a source ending in `.v` only. With `.sv` sources it writes `.so` and `_obj_dir`, so the build script renames the library to `build/cosim/dac_ctrl_cosim.so`.
- ngspice exits with status 0 when vlnggen quits on a Verilator or compiler error. The build script judges the build by the port headers and the library file instead.

## Reset in co-simulation

Verilator models are two-state and start at zero, so before the first event on rst_n or clk the outputs are all low, not the reset code. The reset code appears on the first rising clock edge while rst_n is low, or at once on a falling edge of rst_n. A deck that must show the reference code from time zero should start rst_n high and pull it low within the first nanoseconds.

## Testbench

benches/dac_ctrl_tb.sv runs dac_ctrl in Icarus (iverilog -g2012) around a behavioural DAC and comparator written in the testbench. Levels are real numbers in LSB. lsb and extra add their weights, and each MSB cell that is on adds 64 LSB, its own error, (w - 16) x 0.25 LSB for its trim wire code w, and 0.125 LSB while half is on. The comparator tracks VOUT while sample is high, holds it while sample is low, and on each falling edge of strobe sets cmp when VOUT is above the held level. cmp is unknown until the first strobe, so a decision that reads it too early leaves an unknown trim.

Edges are counted as in the dac bench's cal_cycles: edge 0 is the first rising clock edge after rst_n rises. The expected trims were worked out by hand with the floor search rule, w = floor(16 - 4 x error) held to 0 to 31, where a cell level with the held sample keeps its trial bit.

The run has three calibrations:

- Calibration 1 after power-up, with pattern A: errors of +2, -2, +1, -1, +0.3, -3.5 and 0 LSB, both ends of the range (+3.75 and +4 LSB give wire codes 1 and 0, -3.75 and -4 LSB give 31) and four more.
- Calibration 2 with pattern B, stopped by rst_n in the last cycle of decision 3 of cell 7, while strobe is low.
- Calibration 3 with pattern B in reverse cell order and a load every 20 cycles throughout. Pattern B has its own 15 errors, with ties at +-1.5 and +-0.25 LSB and errors between steps (0.05 and +-0.125 LSB).

| Check | Pass condition |
|---|---|
| trims | every cell's wire code equals the hand-worked one, in calibrations 1 and 3 |
| cal_done | rises on edge 244, and a run with no cal_done within 400 cycles of reset release fails |
| sequence | reference code up to edge 17, sample falls on edge 16 and az on edge 17, cell c alone from edge 18 + 15c, all cells off on edge 243 |
| decision schedule | exactly 75 strobe falls before cal_done, fall n after edge 18 + 15 x floor(n / 5) + 3, 6, 9, 12 or 14 (decisions of 4, 3, 3, 3 and 2 cycles) |
| half step | off at every decision, on from cal_done |
| parked | no strobe fall after cal_done, strobe high, sample and az low, over 20480 cycles after calibration 1 and 225 after calibration 3, with loads |
| strobe edges | outside reset, strobe falls only with the falling clock edge and rises only with the rising one |
| thermometer | every code 0 to 1023 loaded at 500 kS/s gives code[9:6] ones in msb from bit 0 and lsb equal to code[5:0] |
| loads | msb and lsb change only on a rising edge with load high, also when code moves halfway between loads, and trim, half, extra, sample, az and cal_done do not move |
| reset | the reference state (all LSBs and extra on, MSBs off, trims 10000, half off, sample, az and strobe high, cal_done low) during power-up reset, during a reset after calibration, 1 ns after rst_n falls in calibration 2, and three cycles later |

The testbench prints a FAIL line for each failed check and then `failures = N`.

benches/dac_ctrl_reset_tb.sv holds two instances with rst_n low from time zero. One has code, load and cmp driven to known values, and the other has cmp undriven, as the comparator's output is unknown in the first cycles. Both are read at both clock phases three edges into reset, 1 ns after edge 0, and at both phases after each of edges 0 to 20, which all come before the first strobe fall. `unknown_outputs` counts the output bits, 102 per instance, that were X or Z at any of these points.

benches/logic.tcl compiles and runs both in $SIGNOFF_DIR (a temporary folder when run by hand) and prints `failures` and `unknown_outputs`. It exits non-zero when iverilog or vvp fails, when Icarus prints an error, or when a figure line is missing, repeated or unreadable. The FAIL lines go to stderr.

## Testbench results

| Run | failures | unknown_outputs |
|---|---|---|
| `signoff sim signoff/dacsteercal.toml logic --corner tt` | 0 | 0 |
| the same bench with tests/faults/logic_search_sign.patch applied in a scratch copy | 30 | 0 |

The rows were also run alone with `signoff run signoff/dacsteercal.toml --only spec --items 'logic_*'` (--only takes whole checks, and --items is the option by which signoff's fault check runs one row), and both passed at tt. The logic does not follow the analog corners, so the bench has no_corners and its rows hold at tt alone.

The planted fault flips the sign of the search (`trim[trim_index] <= cmp`). With the noiseless comparator every cell then ends at 00000 or 11111, so all 15 cells of calibrations 1 and 3 fail. We applied the patch with `patch -p1 --batch --forward` to a scratch copy of the tree, ran `tclsh benches/logic.tcl` there, and ran `signoff run signoff/dacsteercal.toml --only spec --items logic_bench` in the copy, which failed logic_bench at 30. `signoff run --only faults` was not run to its end, because its clean pass runs the whole spec, the dac and power benches included.

On scratch copies of dac_ctrl.sv with single slips, the testbench also failed a decision moved from tick 7 to tick 8, a thermometer decoded from code[9:7], lsb loaded from code[6:1], loads taken on every edge, az released one edge late, half on during reset and the search, strobe built from the inverted clock, and park held low after cal_done. The reset test failed trims left out of reset (75 bits unknown in each instance) and park left out of reset (strobe unknown while clk is low), and, in its undriven-cmp instance, a trim bit written from cmp on every edge.
