# dacsteercal

dacsteercal is a 10-bit, 500 kS/s self-calibrating resistor current-steering DAC on SKY130 for setting laser-bias and threshold levels in an optical-link transceiver. It runs from 1.62 to 1.98 V over -40 to 85 C. With VCM at 0.6 V and VREF at 0.1 V the output spans 0.6 to 1.1 V, so one LSB is 0.489 mV.

Every leg of the array is a res_high_po resistor from VREF to a switch node, and an nfet_01v8 pair steers its current either to the summing node (SUM) of the output amplifier or to a dummy node (DUM) that a unity-gain buffer holds at VCM. Both destinations sit at VCM, so the current and switch-node voltage of each leg stay the same at every code and VREF sees a constant load. The output amplifier and its feedback resistor turn the summed current into VOUT = VCM + code x 0.489 mV. After reset the logic samples VOUT at a reference code and trims each of the 15 MSB cells against that sample by a successive-approximation search.

```
 VREF ──┬──────────────────────┬───────────────────┐
        │ msb_array            │ lsb_legs          │
        │ 15 cells: 60 LSB     │ 32,16,8,4,2,1 LSB │         VCM ──┬──────────────┐
        │ strip + R-2R trim    │ + extra 1 LSB     │               │              │
        └──┬───────────┬───────┴──┬──────────┬─────┘        ┌──────┴─────┐  ┌─────┴──────┐
           │ nfet pairs│          │ nfet pairs│             │ opamp      │  │ opamp      ├──┬── VOUT
           ▼           ▼          ▼           ▼             │ (buffer)   │  │ (output)   │  │   5 pF
          DUM         SUM        DUM         SUM            └──────┬─────┘  └─────┬──────┘  │
           ▲           │                      │                    │              │ SUM ─Rf─┘
           └───────────┼──────────────────────┼────────────────────┘              │
                       └──────────────────────┴───────────────────────────────────┘
 drivers ◄── dac_ctrl (SystemVerilog) ◄── code[9:0], load, clk, rst_n ──► cal_done
 VOUT ──► sampler (10 pF hold) ──► preamp (output offset storage) ──► StrongARM latch ──► cmp ──► dac_ctrl
 bias (constant-gm with start-up) ──► output opamp, buffer opamp, preamp
```

## Results

<!-- results begin -->
No sign-off run has been recorded here yet.
<!-- results end -->

## Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves into build/xschem and builds the logic for ngspice's d_cosim into build/cosim |
| `make sim` | runs the dac bench at the typical corner and prints its figures |
| `make test` | what CI runs: `signoff run signoff/dacsteercal.toml` on every configuration, then the tcltest suite |
| `make results` | writes the table above from the last sign-off run |

The project needs the sign-off command `signoff`, which simulates the benches at every locked corner and mismatch sample, judges each figure against the specification and ends with its verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. The other tools are ngspice 45 with XSPICE and d_cosim, xschem, Verilator, tclsh with tcllib, and the sky130A kit under $PDK_ROOT. .ci/run installs the Debian packages it calls (tcl, tcllib, make) where they are missing.

## Tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: bias, opamp, msb_array (with msb_cell), lsb_legs, drivers (with mbb_driver and static_driver), sampler, preamp, latch |
| spice/ | dac_core.spice, the hand-written level that joins the leaves with Rf |
| rtl/ | dac_ctrl.sv and its d_cosim wrapper |
| benches/ | the dac command bench (Tcl) and the plain ngspice decks of the other benches |
| tools/ | the netlister, the d_cosim build, the INL/DNL extractor and the results table |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tcltest suite and its inputs |
| doc/ | design review and design notes |
