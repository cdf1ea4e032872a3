// Flat port wrapper of dac_ctrl for the d_cosim model in ngspice.
module dac_ctrl_cosim (
  input  logic [13:0] din,
  output logic [26:0] dout3,                   // dout[101:75]
  output logic [24:0] dout2,                   // dout[74:50]
  output logic [24:0] dout1,                   // dout[49:25]
  output logic [24:0] dout0                    // dout[24:0]
);

  logic [101:0] dout;

  // The vlnggen shim handles ports of at most 32 bits, and Verilator lists
  // ports grouped by C type. Keeping every output slice between 17 and 32
  // bits wide keeps them in declaration order, so ngspice sees dout[101:0]
  // as one vector, most significant bit first.
  dac_ctrl core (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .code     (din[11:2]),
    .load     (din[12]),
    .cmp      (din[13]),
    .msb      (dout[14:0]),
    .lsb      (dout[20:15]),
    .extra    (dout[21]),
    .trim     (dout[96:22]),
    .half     (dout[97]),
    .sample   (dout[98]),
    .az       (dout[99]),
    .cal_done (dout[100]),
    .strobe   (dout[101])
  );

  assign dout3 = dout[101:75];
  assign dout2 = dout[74:50];
  assign dout1 = dout[49:25];
  assign dout0 = dout[24:0];

endmodule
