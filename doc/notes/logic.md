# Logic co-simulation wrapper

The calibration logic runs in ngspice through d_cosim on a Verilator build of `dac_ctrl_cosim`. SPICE sees one 14-bit input vector and one 101-bit output vector. The bit order is in the tables below, most significant bit first, which is the order of the nodes on the d_cosim instance line.

| Input position | Signal |
|---|---|
| 0 | cmp |
| 1 | load |
| 2 to 11 | code[9] to code[0] |
| 12 | rst_n |
| 13 | clk |

| Output position | Signal |
|---|---|
| 0 | cal_done |
| 1 | az |
| 2 | sample |
| 3 | half |
| 4 to 78 | trim[74] to trim[0] |
| 79 | extra |
| 80 to 85 | lsb[5] to lsb[0] |
| 86 to 100 | msb[14] to msb[0] |

## Wide output port

We first gave the wrapper a single `dout[100:0]` port. That build fails in the shim that the ngspice vlnggen script compiles, because the shim only handles ports that Verilator stores as one integer. A port wider than 64 bits becomes `VL_OUTW` with an extra argument and the shim does not compile, and a port of 33 to 64 bits compiles but loses its upper bits, since the shim shifts an `int` (a 40-bit test port read bit 39 as low while it was high).

The wrapper therefore splits `dout` into four ports of 26, 25, 25 and 25 bits. Verilator lists the ports in its header grouped by C type, so ports of mixed widths come out reordered. Every slice is between 17 and 32 bits, so all four are of one type and keep their declaration order, and the flat vector seen by ngspice is still `dout[100:0]`. The build script compares the generated port lists with the expected ones and stops if they differ. With a 5-bit last slice, the check fails as intended because that slice moves to the front of the output vector.

## Build notes

- vlnggen derives the library name from a source ending in `.v` only. With `.sv` sources it writes `.so` and `_obj_dir`, so the build script renames the library to `build/cosim/dac_ctrl_cosim.so`.
- ngspice exits with status 0 when vlnggen quits on a Verilator or compiler error. The build script judges the build by the port headers and the library file instead.

## Reset in co-simulation

Verilator models are two-state and start at zero, so before the first event on rst_n or clk the outputs are all low, not the reset code. The reset code appears on the first rising clock edge while rst_n is low, or at once on a falling edge of rst_n. A deck that must show the reference code from time zero should start rst_n high and pull it low within the first nanoseconds.
