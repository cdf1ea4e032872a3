# Logic through the OpenROAD flow

dac_ctrl goes through the stock OpenROAD-flow-scripts on sky130hd, from rtl/dac_ctrl.sv to a routed and filled 6_final.odb. flow/run.tcl drives it. It runs the flow's Makefile from a work folder outside the sources, times the routed logic in OpenROAD at each corner, and prints the flow bench's figures. The flow bench runs it in signoff's run folder, and `make flow` runs it into build/flow. It needs only the machine's tools, $FLOW_HOME and $PDK_ROOT, and runs with an empty HOME.

| File | Contents |
|---|---|
| flow/config.mk | the flow's settings: slang front end, corners, floorplan, port buffers, repair after CTS |
| flow/constraint.sdc | clocks, derates, drivers, loads and port budgets |
| flow/post_cts.tcl | reads the SDC again once the tree is built, then repairs setup and hold |
| flow/run.tcl | runs the flow, then times each corner in its own OpenROAD session |

run.tcl fails when the flow stops, when a report or metric is missing, when a slack can't be read, and when the flow writes anything under $FLOW_HOME (it checks for files newer than the run's start). The flow wrote nothing there in any run.

## Flow settings

- Yosys reads the SystemVerilog with its built-in read_slang (SYNTH_HDL_FRONTEND = slang).
- The flow takes ABC's clock period from the SDC text only when it is a literal, so config.mk gives it as 100000 ps.
- CORE_UTILIZATION is 35% and PLACE_DENSITY 0.55. The die is 136.8 um square.
- The flow repairs at two corners (CORNERS = slow fast) with a hold margin of 0.1 ns.
- The port budgets count from the registers' mean clock arrival, which exists only after CTS. So SKIP_CTS_REPAIR_TIMING is set and flow/post_cts.tcl reads the SDC again with clock_tree_built set before it repairs.
- Port buffers are buf_2 (BUFFER_PORTS_ARGS). See the failure below.
- The detailed router stops after 20 passes. Violations left then count in the figure. The run has no other clock than the bench's minutes.
- The flow runs on two cores (NUM_CORES = 2).

## Corners

The IP runs from 1.62 to 1.98 V over -40 to 85 C. Each timing corner is loaded alone in its own session, with the kit's OpenRCX rules of its direction (rules.openrcx.sky130A.*.calibre), so a forwarded clock never mixes two corners.

| Corner | Library | Extraction | Used for |
|---|---|---|---|
| slow, hot | ss_100C_1v40 | max | sign-off timing |
| slow, cold | ss_n40C_1v28 | max | the flow's repair, sign-off timing |
| fast | ff_n40C_1v95 | min | the flow's repair, sign-off timing |
| typical | tt_025C_1v80 | nom | power |

For the slow corners we took ss at the lowest supply that the kit gives at or under 1.62 V, which leaves room for droop on the logic's supply. At such a low supply the cold library can be slower than the hot one, so both are timed, and ss_n40C_1v28 is indeed the slower. For the fast corner the kit gives no ff library at or above 1.98 V, so we took the nearest, 1.95 V, cold.

## Constraints

Every corner is timed with set_timing_derate -early 0.95 and -late 1.05 on cells and on nets, set in the SDC so that the flow's repair and the sign-off timing both see it. The clock is clk at 100 ns.

| Port | Budget | Reason |
|---|---|---|
| clk | clkbuf_4 driver | the chip's clock buffer |
| code, load, rst_n | buf_2 driver, input delay 50 ns max and 0 min from the registers' mean clock arrival | launched by the chip's digital side on the same edge, with half the period to get here. rst_n's release is timed by recovery and removal checks. |
| cmp | nand2_1 driver, input delay 10 ns max and 0 min after the falling edge of strobe at its port | the latch fires on that edge and its NAND set-reset stage holds cmp until then. A tenth of the period to resolve puts cmp at about 60% of the period, so the edge that reads it keeps 40 ns. |
| msb, lsb, extra, trim, half, sample, az, cal_done | 20 fF load, output delay 90 ns max and 0 min from the mean arrival | each drives one inverter of the drivers cell (about 4 fF) over up to 100 um of route. A trial is judged by a strobe at least half a period after its edge, and the analog benches start their settling at the edge, so the outputs get 10 ns. |
| strobe | 20 fF load, generated clock | see below |

strobe is clk OR park and leaves as the latch clock. The SDC makes it a combinational generated clock on its port, so the path from clk is timed as a clock and cmp is timed from the edge that the latch really sees. check_setup lists strobe as an output without an output delay and as an unconstrained endpoint, because OpenSTA times no data to a port where a clock is defined. We left it so.

OpenSTA infers no clock gating check at the OR gate, whichever way strobe is constrained. The architecture needs park to change only while clk is high, or strobe glitches and the latch fires twice. run.tcl therefore finds the gate ahead of strobe in the routed netlist and takes park's derated arrivals against clk's at that gate. park must move after clk rises (hold) and settle before clk falls (setup). Both margins count in the slack figures.

## Results

The figures come from `signoff sim signoff/dacsteercal.toml flow --corner tt`. `make flow` in a fresh clone with an empty HOME printed the same figures, and so did `signoff run CONFIG --only spec` on a scratch configuration in build/ that holds the locked limits and this bench alone, where setup_slack, hold_slack and route_violations were met. --only takes whole groups, and on signoff/dacsteercal.toml the spec group would run every analog bench. The figures did not change between runs.

| Corner | Setup slack (ns) | Hold slack (ns) | strobe gate setup, hold (ns) | Slew, load, fanout violations |
|---|---|---|---|---|
| ss_100C_1v40 | 7.796 | 0.462 | 47.403, 1.585 | 0 |
| ss_n40C_1v28 | 4.020 | 0.875 | 42.919, 3.396 | 0 |
| ff_n40C_1v95 | 9.554 | 0.111 | 49.431, 0.393 | 0 |

| Figure | Value |
|---|---|
| setup_slack_ns | 4.020 (lsb[0] flip-flop to its port at ss_n40C_1v28) |
| hold_slack_ns | 0.111 (code[2] to the lsb[2] flip-flop at ff_n40C_1v95) |
| drc_violations | 0 |
| logic_power_uw | 114.7 |

The setup paths that bind are the outputs against their 10 ns budget. At ss_n40C_1v28 a flip-flop takes 5.0 ns from clock to Q and the port buffer 1.0 ns. strobe leaves 0.54 ns after clk at ff_n40C_1v95 and 6.0 ns after it at ss_n40C_1v28, and cmp then meets setup with 28 to 39 ns to spare. Recovery and removal of the reset release hold with at least 35 ns and 0.31 ns. The router met its rules after four passes (371, 201, 98, then 0 violations) and its DRC report lists none.

The power is report_power on the routed netlist at tt_025C_1v80 with nominal extraction and OpenSTA's default activity (0.1 transitions a clock period on each input, duty 0.5, clk toggling every cycle). The clock tree takes 55% and the flip-flops' internal power 42%. Since calibration and code loads move far fewer bits than that activity, the figure is an upper estimate. The datasheet adds it to the analog power at tt.

## Size and run time

| Stage | Cells | Area |
|---|---|---|
| after synthesis | 645, of which 118 flip-flops | 6360 um2 |
| routed | 788 and 225 tap cells (25 clock buffers, 149 port and repair buffers) | 7941 um2 of cells in 17537 um2 of core (45%) |

The flow takes 3.0 min on two cores, of which detailed routing takes 103 s and global routing with its repair 32 s. The four timing and power sessions take a few seconds each, and the whole bench takes 3.0 min.

## Failures met

**Delay cells as port buffers.** In the first run the slack at ss_n40C_1v28 was 0.16 ns on the az output. buffer_ports had put a clkdlybuf4s50_1 on every port, strobe included, and the cells stayed through the flow's repair. At ss_n40C_1v28 it took 4.8 ns on each output and pushed strobe 9 ns behind clk. The fix is BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2, and the output then takes 1.0 ns.

**No gating check on strobe.** Neither a generated clock on strobe nor output delays on it gave a check between park and clk at the OR gate, and a set_data_check across the gate paired the wrong edges (park's launch one period late). The margins are now taken from the arrivals in run.tcl, as described above.
