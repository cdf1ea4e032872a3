# Calibration comparator

The comparator decides whether VOUT is above or below the sample of VOUT held at the reference code. It is made of three leaf cells: the sampler, a two-stage preamp with output offset storage, and a StrongARM latch. The sampler opens one cycle before az falls, so the coupling capacitors store the preamp offset together with the sampler's pedestal and the held kT/C. The latch strobes on the falling edge of strobe, which the logic lets through only in the last cycle of each decision, and its SR latch holds cmp through the next rising clock edge. In dac_core the drivers cell buffers strobe, sample and az before they reach the latch, sampler and preamp.

## Cells

| cell | ports, in order | notes |
| --- | --- | --- |
| sampler | vdd vss in hold sample | sample high tracks. Transmission gate (W=2 L=0.15 both), half-size dummies on hold, internal inverter, 4 x 2.5 pF cap_mim_m3_1 to vss |
| preamp | vdd vss inp inn outp outn az ib | ib is sunk by the bias cell from a diode-connected pfet. outp rises when inp > inn. az high clamps outp and outn to vb and shorts them together |
| latch | vdd vss inp inn clk cmp | resets while clk is high, evaluates while clk is low. cmp = 1 when inp > inn |

The preamp draws about 79 uA from vdd, including the 5 uA of ib. Its branches are:

| branch | current | devices |
| --- | --- | --- |
| ib diode | 5 uA | pfet_01v8 2/1 |
| stage 1 tail | 64 uA | pfet_01v8 26/1, 13 fingers |
| stage 2 tail | 9 uA | pfet_01v8 3.6/1 |
| clamp level vb | 0.8 uA | pfet_01v8 0.42/2 into an nfet diode 1/4 |

Stage 1 is a pfet_01v8_lvt pair (640/1, 64 fingers, weak inversion) with res_high_po loads of about 20 kOhm, for a gain of about 10. Stage 2 is an lvt pair (40/1) loaded by degenerated nfet sinks whose gates sit on the midpoint of two 500 kOhm resistors between the outputs. The resistors carry no DC current, so they set the differential gain and the sinks set the output level. Each stage 2 output has a 0.1 pF MIM cap (7 x 7 um) to vss which, with the output resistance, sets the 3.5 MHz pole. The coupling capacitors are 22 x 22 um (1 pF), top plate on the latch side. The latch input pair is 8/0.5 in four fingers (4 um2 each).

## Results

Runs of the sign-off tool on the schematics in a scratch project. ff_hot (ff, 1.98 V, 85 C, res/cap low) was added for the leakage of the hold node and is not a specification corner.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| comparator.decision_errors | 0 | 0 | 0 | 0 | 0 |
| comparator.preamp_gain_db | 45.5 | 45.7 | 48.3 | 45.4 | 38.3 |
| comparator.preamp_bw_mhz | 3.67 | 2.84 | 3.14 | 4.89 | 6.20 |
| comparator.preamp_noise_nv | 6.97 | 7.97 | 5.40 | 5.70 | 8.57 |
| comparator.pedestal_uv | 12.0 | 14.5 | 12.1 | 11.4 | 22.0 |
| comparator.droop_uv | 8.8 | 7.4 | 0.5 | 7.5 | 16.1 |
| comparator.idd_ua | 80.3 | 79.9 | 78.1 | 80.2 | 81.8 |
| comparator.preamp_idd_ua | 79.0 | 78.8 | 77.1 | 78.8 | 79.5 |
| calnoise.preamp_noise_uv | 16.7 | 16.9 | 11.9 | 15.8 | 27.1 |
| calnoise.kt_c_uv | 0.37 | 0.34 | 0.25 | 0.40 | 0.92 |

Against the targets, the noise density misses 7 nV/rtHz at ss_hot and ff_hot, and the gain misses 40 dB at ff_hot. Everything else holds at the four specification corners.

The latch offset was measured on a latch-only testbench with a slow differential ramp (0.25 mV per strobe) at a 0.72 V common mode, over 30 mismatch samples at tt. Its sigma is 2.55 mV, which is 14 uV at the input for the 45.5 dB preamp gain. The 3-sigma figure is about 41 uV, so the 30 uV limit holds only as a 1-sigma figure.

## Testbenches

- `benches/comparator.sp` tracks VOUT at 0.631 V, opens the sampler at 2 us and releases az 100 ns later. Then it applies 16 steps, each held for three clock cycles. The strobe 250 ns after each step decides, and cmp is read 2 ns after the next rising edge. The gain, bandwidth and noise come from a second preamp with az low, loaded by a latch in reset.
- `benches/calnoise.sp` integrates the preamp output noise from 10 kHz to 1 GHz and divides it by the low-frequency gain. kT/C uses the corner's coupling capacitance, 358 K and the gain ahead of the coupling capacitors. It runs at each corner's own temperature, so the 85 C figure is the ss_hot one.
- Both decks use `gmin=1e-15` and 1 GOhm noiseless DC paths for the floating latch inputs and, in calnoise, for the hold node.

## Problems met

- **Resistor loads gave only 30 dB.** A resistor-loaded stage has a gain of (gm/Id) times its IR drop, and the lvt pfet stops near gm/Id = 17 in these models. Stage 2 was given nfet sinks biased from the load midpoint, which raised the total to about 45 dB.
- **Stage 2 output level collapsed.** We first biased the sinks from a separate mirror, and the output sat at 0.16 V or 1.1 V depending on small ratio errors. Self-biasing the sinks from the midpoint of the load resistors fixed the level.
- **Sink noise.** Sinks sized 4/2 gave a quarter of the output noise. They are now 8/1 with 28 kOhm degeneration, which lowers their noise and keeps the output level low.
- **Latch hysteresis.** A NAND SR latch driven straight from the StrongARM outputs loaded them by an amount that depended on the previous decision. The latch then decided 1 with -1.5 mV at its inputs. Identical inverters now buffer both outputs ahead of a NOR SR latch, and the error went away.
- **Floating nodes in the operating point.** With the default gmin (1e-12 per junction), a 1 TOhm DC path could not hold the hold node, and the calnoise gain came out as 0.07. The same gmin leaks the 10 pF hold node by several pA in a transient. Both decks now set gmin to 1e-15 and use 1 GOhm paths.
- **Recovery after large steps.** With +4 LSB followed by -0.05 LSB, an earlier revision failed at ss_hot, where the bandwidth is 3.0 MHz. A step of 0.05 LSB gets only about 1% settling margin in 250 ns. The testbench now uses +1.6 then -0.05 LSB, the largest swing that a five-step search with a first trim step of 1.6 LSB can produce, and +4 then -0.4 LSB. The current design was not run with the old pattern.
- **Stage 2 in triode at ff_hot.** The lvt pair needs only about 0.3 V there, so its source sits 0.15 to 0.2 V above the output level. Wider degenerated sinks raised the ff_hot gain from 25.8 to 38.3 dB, which is still short of 40 dB.
- **Operating-point currents.** The SR latch settles metastable in `.op` and draws crowbar current, so the supply currents are averaged over a transient.

## Open points

- Noise density at 85 C (8.0 nV/rtHz at ss_hot). The input pair already takes 64 of the 80 uA, and more current is the only large lever.
- Bandwidth spread from 2.8 to 4.9 MHz follows the resistor and capacitor corners.
- Each input device has about 1.5 pF of gate capacitance (cgg from `.op` at tt), plus the Miller part of Cgd, on VOUT and on the hold node. The op-amp stability check must include it.
