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

The latch is clocked by strobe, which is clk OR park. park is a flop on the rising clock edge that is low only in the last cycle of each decision, so the latch fires once a decision, 75 times in a calibration, on the falling edge before the edge that reads cmp. It rests in reset in the reference phase, at the az release and from cal_done on, and a new reset starts a new calibration from the reference phase. park changes only while clk is high, so strobe has no glitch. A scratch Icarus run of dac_ctrl with a random cmp counted 75 falling edges of strobe before cal_done, none in the 50 cycles after it, and no rise of strobe while clk was low. The logic's own testbench is not built yet. The drivers cell buffers strobe, sample and az with inverter pairs before they reach the latch, the sampler and the preamp.

We first clocked the latch from clk on every cycle. Each reset then kicked VOUT through the preamp's input pair, about 0.4 mV at every clock edge after calibration, and the latch's regeneration took about 80 of the 95 time points of each clock cycle in the dac transient. A scratch copy of the deck at tt with the latch held in reset ran the first 6 us in 16 s of analysis time instead of 64 s.

## Wide output port

We first gave the wrapper a single wide `dout` port. That build fails in the shim that the ngspice vlnggen script compiles, because the shim only handles ports that Verilator stores as one integer. A port wider than 64 bits becomes `VL_OUTW` with an extra argument and the shim does not compile, and a port of 33 to 64 bits compiles but loses its upper bits, since the shim shifts an `int` (a 40-bit test port read bit 39 as low while it was high).

The wrapper therefore splits `dout` into four ports of 27, 25, 25 and 25 bits. Verilator lists the ports in its header grouped by C type, so ports of mixed widths come out reordered. Every slice is between 17 and 32 bits, so all four are of one type and keep their declaration order, and the flat vector seen by ngspice is still `dout[100:0]`. The build script compares the generated port lists with the expected ones and stops if they differ. With a 5-bit last slice, the check fails as intended because that slice moves to the front of the output vector.

## Build notes

- vlnggen derives the library name from a source ending in `.v` only. With `.sv` sources it writes `.so` and `_obj_dir`, so the build script renames the library to `build/cosim/dac_ctrl_cosim.so`.
- ngspice exits with status 0 when vlnggen quits on a Verilator or compiler error. The build script judges the build by the port headers and the library file instead.

## Reset in co-simulation

Verilator models are two-state and start at zero, so before the first event on rst_n or clk the outputs are all low, not the reset code. The reset code appears on the first rising clock edge while rst_n is low, or at once on a falling edge of rst_n. A deck that must show the reference code from time zero should start rst_n high and pull it low within the first nanoseconds.
