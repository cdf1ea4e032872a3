* RF UNIT
* Rf is built of the MSB main leg's own strip, so Rf/R_leg is fixed by count
* at every resistor corner, where a strip of another width moves by about 3%
* against the legs. Four strings of four strips equal one strip, and each
* strip sees a quarter of Rf's voltage, which cuts the bow from the strips'
* voltage coefficient to about a quarter.
.subckt rf_unit top bottom vss
xstrip1_1 top n1_1 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip1_2 n1_1 n1_2 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip1_3 n1_2 n1_3 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip1_4 n1_3 bottom vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip2_1 top n2_1 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip2_2 n2_1 n2_2 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip2_3 n2_2 n2_3 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip2_4 n2_3 bottom vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip3_1 top n3_1 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip3_2 n3_1 n3_2 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip3_3 n3_2 n3_3 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip3_4 n3_3 bottom vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip4_1 top n4_1 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip4_2 n4_1 n4_2 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip4_3 n4_2 n4_3 vss sky130_fd_pr__res_high_po_0p35 l=32.53
xstrip4_4 n4_3 bottom vss sky130_fd_pr__res_high_po_0p35 l=32.53

* WIRE LOADS (ESTIMATED)
cw1_1 n1_1 vss 1f
cw1_2 n1_2 vss 1f
cw1_3 n1_3 vss 1f
cw2_1 n2_1 vss 1f
cw2_2 n2_2 vss 1f
cw2_3 n2_3 vss 1f
cw3_1 n3_1 vss 1f
cw3_2 n3_2 vss 1f
cw3_3 n3_3 vss 1f
cw4_1 n4_1 vss 1f
cw4_2 n4_2 vss 1f
cw4_3 n4_3 vss 1f
.ends rf_unit

.subckt dac_path vdd vss vref vcm vout ib_pre pd pdb
+ msbp[14] msbp[13] msbp[12] msbp[11] msbp[10] msbp[9] msbp[8] msbp[7] msbp[6] msbp[5]
+ msbp[4] msbp[3] msbp[2] msbp[1] msbp[0]
+ msbn[14] msbn[13] msbn[12] msbn[11] msbn[10] msbn[9] msbn[8] msbn[7] msbn[6] msbn[5]
+ msbn[4] msbn[3] msbn[2] msbn[1] msbn[0]
+ lsbp[5] lsbp[4] lsbp[3] lsbp[2] lsbp[1] lsbp[0]
+ lsbn[5] lsbn[4] lsbn[3] lsbn[2] lsbn[1] lsbn[0]
+ extrap extran
+ trimp[74] trimp[73] trimp[72] trimp[71] trimp[70] trimp[69] trimp[68] trimp[67] trimp[66] trimp[65]
+ trimp[64] trimp[63] trimp[62] trimp[61] trimp[60] trimp[59] trimp[58] trimp[57] trimp[56] trimp[55]
+ trimp[54] trimp[53] trimp[52] trimp[51] trimp[50] trimp[49] trimp[48] trimp[47] trimp[46] trimp[45]
+ trimp[44] trimp[43] trimp[42] trimp[41] trimp[40] trimp[39] trimp[38] trimp[37] trimp[36] trimp[35]
+ trimp[34] trimp[33] trimp[32] trimp[31] trimp[30] trimp[29] trimp[28] trimp[27] trimp[26] trimp[25]
+ trimp[24] trimp[23] trimp[22] trimp[21] trimp[20] trimp[19] trimp[18] trimp[17] trimp[16] trimp[15]
+ trimp[14] trimp[13] trimp[12] trimp[11] trimp[10] trimp[9] trimp[8] trimp[7] trimp[6] trimp[5]
+ trimp[4] trimp[3] trimp[2] trimp[1] trimp[0]
+ trimn[74] trimn[73] trimn[72] trimn[71] trimn[70] trimn[69] trimn[68] trimn[67] trimn[66] trimn[65]
+ trimn[64] trimn[63] trimn[62] trimn[61] trimn[60] trimn[59] trimn[58] trimn[57] trimn[56] trimn[55]
+ trimn[54] trimn[53] trimn[52] trimn[51] trimn[50] trimn[49] trimn[48] trimn[47] trimn[46] trimn[45]
+ trimn[44] trimn[43] trimn[42] trimn[41] trimn[40] trimn[39] trimn[38] trimn[37] trimn[36] trimn[35]
+ trimn[34] trimn[33] trimn[32] trimn[31] trimn[30] trimn[29] trimn[28] trimn[27] trimn[26] trimn[25]
+ trimn[24] trimn[23] trimn[22] trimn[21] trimn[20] trimn[19] trimn[18] trimn[17] trimn[16] trimn[15]
+ trimn[14] trimn[13] trimn[12] trimn[11] trimn[10] trimn[9] trimn[8] trimn[7] trimn[6] trimn[5]
+ trimn[4] trimn[3] trimn[2] trimn[1] trimn[0]
+ halfp halfn sum inn_amp dum inn_buf

* BIAS
xbias vdd vss ib_amp ib_buf ib_pre pd pdb bias

* OUTPUT AMPLIFIER
* Rf and the inverting input both tap the centre of the SUM bus. Both
* inverting inputs are ports of their own, which dac_core also brings out and
* the level above dac_core joins to SUM and DUM, so that a loop bench can open
* each loop with a probe.
xamp vcm inn_amp vout ib_amp vdd vss pdb opamp
* Rf is the MSB main leg over 17 units where the ideal is 17.05 (1023/60), so
* the gain is 0.29% high by design.
xrf1 vout sum vss rf_unit
xrf2 vout sum vss rf_unit
xrf3 vout sum vss rf_unit
xrf4 vout sum vss rf_unit
xrf5 vout sum vss rf_unit
xrf6 vout sum vss rf_unit
xrf7 vout sum vss rf_unit
xrf8 vout sum vss rf_unit
xrf9 vout sum vss rf_unit
xrf10 vout sum vss rf_unit
xrf11 vout sum vss rf_unit
xrf12 vout sum vss rf_unit
xrf13 vout sum vss rf_unit
xrf14 vout sum vss rf_unit
xrf15 vout sum vss rf_unit
xrf16 vout sum vss rf_unit
xrf17 vout sum vss rf_unit

* DUMMY-NODE BUFFER
xbuf vcm inn_buf dum ib_buf vdd vss pdb opamp

* ARRAY
xmsb vref sum dum
+ msbp[14] msbp[13] msbp[12] msbp[11] msbp[10] msbp[9] msbp[8] msbp[7] msbp[6] msbp[5]
+ msbp[4] msbp[3] msbp[2] msbp[1] msbp[0]
+ msbn[14] msbn[13] msbn[12] msbn[11] msbn[10] msbn[9] msbn[8] msbn[7] msbn[6] msbn[5]
+ msbn[4] msbn[3] msbn[2] msbn[1] msbn[0]
+ trimp[74] trimp[73] trimp[72] trimp[71] trimp[70] trimp[69] trimp[68] trimp[67] trimp[66] trimp[65]
+ trimp[64] trimp[63] trimp[62] trimp[61] trimp[60] trimp[59] trimp[58] trimp[57] trimp[56] trimp[55]
+ trimp[54] trimp[53] trimp[52] trimp[51] trimp[50] trimp[49] trimp[48] trimp[47] trimp[46] trimp[45]
+ trimp[44] trimp[43] trimp[42] trimp[41] trimp[40] trimp[39] trimp[38] trimp[37] trimp[36] trimp[35]
+ trimp[34] trimp[33] trimp[32] trimp[31] trimp[30] trimp[29] trimp[28] trimp[27] trimp[26] trimp[25]
+ trimp[24] trimp[23] trimp[22] trimp[21] trimp[20] trimp[19] trimp[18] trimp[17] trimp[16] trimp[15]
+ trimp[14] trimp[13] trimp[12] trimp[11] trimp[10] trimp[9] trimp[8] trimp[7] trimp[6] trimp[5]
+ trimp[4] trimp[3] trimp[2] trimp[1] trimp[0]
+ trimn[74] trimn[73] trimn[72] trimn[71] trimn[70] trimn[69] trimn[68] trimn[67] trimn[66] trimn[65]
+ trimn[64] trimn[63] trimn[62] trimn[61] trimn[60] trimn[59] trimn[58] trimn[57] trimn[56] trimn[55]
+ trimn[54] trimn[53] trimn[52] trimn[51] trimn[50] trimn[49] trimn[48] trimn[47] trimn[46] trimn[45]
+ trimn[44] trimn[43] trimn[42] trimn[41] trimn[40] trimn[39] trimn[38] trimn[37] trimn[36] trimn[35]
+ trimn[34] trimn[33] trimn[32] trimn[31] trimn[30] trimn[29] trimn[28] trimn[27] trimn[26] trimn[25]
+ trimn[24] trimn[23] trimn[22] trimn[21] trimn[20] trimn[19] trimn[18] trimn[17] trimn[16] trimn[15]
+ trimn[14] trimn[13] trimn[12] trimn[11] trimn[10] trimn[9] trimn[8] trimn[7] trimn[6] trimn[5]
+ trimn[4] trimn[3] trimn[2] trimn[1] trimn[0]
+ halfp halfn vss msb_array
xlsb vref sum dum
+ lsbp[5] lsbp[4] lsbp[3] lsbp[2] lsbp[1] lsbp[0]
+ lsbn[5] lsbn[4] lsbn[3] lsbn[2] lsbn[1] lsbn[0]
+ extrap extran vss lsb_legs

* WIRE LOADS (ESTIMATED)
cw_vout vout vss 100f
cw_rf_vout vout vss 20f
cw_rf_sum sum vss 20f
cw_vcm vcm vss 200f
.ends dac_path

.subckt dac_core vdd vss vref vcm vout strobe
+ msb[14] msb[13] msb[12] msb[11] msb[10] msb[9] msb[8] msb[7] msb[6] msb[5]
+ msb[4] msb[3] msb[2] msb[1] msb[0]
+ lsb[5] lsb[4] lsb[3] lsb[2] lsb[1] lsb[0]
+ extra
+ trim[74] trim[73] trim[72] trim[71] trim[70] trim[69] trim[68] trim[67] trim[66] trim[65]
+ trim[64] trim[63] trim[62] trim[61] trim[60] trim[59] trim[58] trim[57] trim[56] trim[55]
+ trim[54] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] trim[47] trim[46] trim[45]
+ trim[44] trim[43] trim[42] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] trim[35]
+ trim[34] trim[33] trim[32] trim[31] trim[30] trim[29] trim[28] trim[27] trim[26] trim[25]
+ trim[24] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] trim[17] trim[16] trim[15]
+ trim[14] trim[13] trim[12] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] trim[5]
+ trim[4] trim[3] trim[2] trim[1] trim[0]
+ half sample az power_down cmp sum inn_amp dum inn_buf

* SIGNAL PATH
xpath vdd vss vref vcm vout ib_pre pd_buf pdb_buf
+ msbp[14] msbp[13] msbp[12] msbp[11] msbp[10] msbp[9] msbp[8] msbp[7] msbp[6] msbp[5]
+ msbp[4] msbp[3] msbp[2] msbp[1] msbp[0]
+ msbn[14] msbn[13] msbn[12] msbn[11] msbn[10] msbn[9] msbn[8] msbn[7] msbn[6] msbn[5]
+ msbn[4] msbn[3] msbn[2] msbn[1] msbn[0]
+ lsbp[5] lsbp[4] lsbp[3] lsbp[2] lsbp[1] lsbp[0]
+ lsbn[5] lsbn[4] lsbn[3] lsbn[2] lsbn[1] lsbn[0]
+ extrap extran
+ trimp[74] trimp[73] trimp[72] trimp[71] trimp[70] trimp[69] trimp[68] trimp[67] trimp[66] trimp[65]
+ trimp[64] trimp[63] trimp[62] trimp[61] trimp[60] trimp[59] trimp[58] trimp[57] trimp[56] trimp[55]
+ trimp[54] trimp[53] trimp[52] trimp[51] trimp[50] trimp[49] trimp[48] trimp[47] trimp[46] trimp[45]
+ trimp[44] trimp[43] trimp[42] trimp[41] trimp[40] trimp[39] trimp[38] trimp[37] trimp[36] trimp[35]
+ trimp[34] trimp[33] trimp[32] trimp[31] trimp[30] trimp[29] trimp[28] trimp[27] trimp[26] trimp[25]
+ trimp[24] trimp[23] trimp[22] trimp[21] trimp[20] trimp[19] trimp[18] trimp[17] trimp[16] trimp[15]
+ trimp[14] trimp[13] trimp[12] trimp[11] trimp[10] trimp[9] trimp[8] trimp[7] trimp[6] trimp[5]
+ trimp[4] trimp[3] trimp[2] trimp[1] trimp[0]
+ trimn[74] trimn[73] trimn[72] trimn[71] trimn[70] trimn[69] trimn[68] trimn[67] trimn[66] trimn[65]
+ trimn[64] trimn[63] trimn[62] trimn[61] trimn[60] trimn[59] trimn[58] trimn[57] trimn[56] trimn[55]
+ trimn[54] trimn[53] trimn[52] trimn[51] trimn[50] trimn[49] trimn[48] trimn[47] trimn[46] trimn[45]
+ trimn[44] trimn[43] trimn[42] trimn[41] trimn[40] trimn[39] trimn[38] trimn[37] trimn[36] trimn[35]
+ trimn[34] trimn[33] trimn[32] trimn[31] trimn[30] trimn[29] trimn[28] trimn[27] trimn[26] trimn[25]
+ trimn[24] trimn[23] trimn[22] trimn[21] trimn[20] trimn[19] trimn[18] trimn[17] trimn[16] trimn[15]
+ trimn[14] trimn[13] trimn[12] trimn[11] trimn[10] trimn[9] trimn[8] trimn[7] trimn[6] trimn[5]
+ trimn[4] trimn[3] trimn[2] trimn[1] trimn[0]
+ halfp halfn sum inn_amp dum inn_buf dac_path

* DRIVERS
* The pd input is named power_down here because some subcircuits of the
* kit's model files declare a parameter pd, and the X-line check flags any
* parameter name at node 100 or later.
xdrv vdd vss
+ msb[14] msb[13] msb[12] msb[11] msb[10] msb[9] msb[8] msb[7] msb[6] msb[5]
+ msb[4] msb[3] msb[2] msb[1] msb[0]
+ lsb[5] lsb[4] lsb[3] lsb[2] lsb[1] lsb[0]
+ extra
+ trim[74] trim[73] trim[72] trim[71] trim[70] trim[69] trim[68] trim[67] trim[66] trim[65]
+ trim[64] trim[63] trim[62] trim[61] trim[60] trim[59] trim[58] trim[57] trim[56] trim[55]
+ trim[54] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] trim[47] trim[46] trim[45]
+ trim[44] trim[43] trim[42] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] trim[35]
+ trim[34] trim[33] trim[32] trim[31] trim[30] trim[29] trim[28] trim[27] trim[26] trim[25]
+ trim[24] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] trim[17] trim[16] trim[15]
+ trim[14] trim[13] trim[12] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] trim[5]
+ trim[4] trim[3] trim[2] trim[1] trim[0]
+ half
+ msbp[14] msbp[13] msbp[12] msbp[11] msbp[10] msbp[9] msbp[8] msbp[7] msbp[6] msbp[5]
+ msbp[4] msbp[3] msbp[2] msbp[1] msbp[0]
+ msbn[14] msbn[13] msbn[12] msbn[11] msbn[10] msbn[9] msbn[8] msbn[7] msbn[6] msbn[5]
+ msbn[4] msbn[3] msbn[2] msbn[1] msbn[0]
+ lsbp[5] lsbp[4] lsbp[3] lsbp[2] lsbp[1] lsbp[0]
+ lsbn[5] lsbn[4] lsbn[3] lsbn[2] lsbn[1] lsbn[0]
+ extrap extran
+ trimp[74] trimp[73] trimp[72] trimp[71] trimp[70] trimp[69] trimp[68] trimp[67] trimp[66] trimp[65]
+ trimp[64] trimp[63] trimp[62] trimp[61] trimp[60] trimp[59] trimp[58] trimp[57] trimp[56] trimp[55]
+ trimp[54] trimp[53] trimp[52] trimp[51] trimp[50] trimp[49] trimp[48] trimp[47] trimp[46] trimp[45]
+ trimp[44] trimp[43] trimp[42] trimp[41] trimp[40] trimp[39] trimp[38] trimp[37] trimp[36] trimp[35]
+ trimp[34] trimp[33] trimp[32] trimp[31] trimp[30] trimp[29] trimp[28] trimp[27] trimp[26] trimp[25]
+ trimp[24] trimp[23] trimp[22] trimp[21] trimp[20] trimp[19] trimp[18] trimp[17] trimp[16] trimp[15]
+ trimp[14] trimp[13] trimp[12] trimp[11] trimp[10] trimp[9] trimp[8] trimp[7] trimp[6] trimp[5]
+ trimp[4] trimp[3] trimp[2] trimp[1] trimp[0]
+ trimn[74] trimn[73] trimn[72] trimn[71] trimn[70] trimn[69] trimn[68] trimn[67] trimn[66] trimn[65]
+ trimn[64] trimn[63] trimn[62] trimn[61] trimn[60] trimn[59] trimn[58] trimn[57] trimn[56] trimn[55]
+ trimn[54] trimn[53] trimn[52] trimn[51] trimn[50] trimn[49] trimn[48] trimn[47] trimn[46] trimn[45]
+ trimn[44] trimn[43] trimn[42] trimn[41] trimn[40] trimn[39] trimn[38] trimn[37] trimn[36] trimn[35]
+ trimn[34] trimn[33] trimn[32] trimn[31] trimn[30] trimn[29] trimn[28] trimn[27] trimn[26] trimn[25]
+ trimn[24] trimn[23] trimn[22] trimn[21] trimn[20] trimn[19] trimn[18] trimn[17] trimn[16] trimn[15]
+ trimn[14] trimn[13] trimn[12] trimn[11] trimn[10] trimn[9] trimn[8] trimn[7] trimn[6] trimn[5]
+ trimn[4] trimn[3] trimn[2] trimn[1] trimn[0]
+ halfp halfn
+ strobe sample az strobe_buf sample_buf az_buf power_down pd_buf pdb_buf drivers

* CALIBRATION COMPARATOR
xsamp vdd vss vout hold sample_buf sampler
xpre vdd vss vout hold prep pren az_buf ib_pre preamp
xlatch vdd vss prep pren strobe_buf cmp latch

* WIRE LOADS (ESTIMATED)
cw_prep prep vss 10f
cw_pren pren vss 10f
cw_strobe strobe_buf vss 50f
.ends dac_core
