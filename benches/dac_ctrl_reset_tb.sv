`timescale 1ns/1ps

module dac_ctrl_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #50 clk = ~clk;

  // TWO INSTANCES
  // The first gets known values on every input. The second has cmp left
  // undriven, as the analog comparator's output is unknown in the first
  // cycles, and must still reach every check point with no unknown output.
  logic [9:0]   driven_code = 10'h2a5;
  logic         driven_load = 1'b1;
  logic         driven_cmp = 1'b1;
  logic [101:0] driven_out;

  logic [9:0]   open_code = 10'h15a;
  logic         open_load = 1'b0;
  wire          open_cmp;
  logic [101:0] open_out;

  dac_ctrl driven (
    .clk(clk), .rst_n(rst_n), .code(driven_code), .load(driven_load), .cmp(driven_cmp),
    .msb(driven_out[101:87]), .lsb(driven_out[86:81]), .extra(driven_out[80]),
    .trim(driven_out[79:5]), .half(driven_out[4]), .sample(driven_out[3]), .az(driven_out[2]),
    .strobe(driven_out[1]), .cal_done(driven_out[0])
  );

  dac_ctrl open (
    .clk(clk), .rst_n(rst_n), .code(open_code), .load(open_load), .cmp(open_cmp),
    .msb(open_out[101:87]), .lsb(open_out[86:81]), .extra(open_out[80]),
    .trim(open_out[79:5]), .half(open_out[4]), .sample(open_out[3]), .az(open_out[2]),
    .strobe(open_out[1]), .cal_done(open_out[0])
  );

  // UNKNOWN BITS
  // A bit counts once, however many check points see it unknown.
  logic [101:0] driven_unknown = '0;
  logic [101:0] open_unknown = '0;

  function automatic logic [101:0] unknown_bits(input logic [101:0] value);
    logic [101:0] result;
    for (int position = 0; position < 102; position++)
      result[position] = value[position] !== 1'b0 && value[position] !== 1'b1;
    return result;
  endfunction

  task automatic check_point(input string label);
    logic [101:0] driven_now = unknown_bits(driven_out);
    logic [101:0] open_now = unknown_bits(open_out);
    if (driven_now != '0)
      $display("unknown outputs, driven inputs, %s: %b", label, driven_now);
    if (open_now != '0)
      $display("unknown outputs, cmp undriven, %s: %b", label, open_now);
    driven_unknown |= driven_now;
    open_unknown |= open_now;
  endtask

  // RUN
  // Check points sit 20 ns after a clock edge and go on to edge 20, which
  // comes before the first strobe fall after release.
  initial begin
    repeat (3) @(posedge clk);
    #20 check_point("reset held, clk high");
    @(negedge clk);
    #20 check_point("reset held, clk low");
    @(posedge clk);
    #70 rst_n = 1'b1;

    @(posedge clk);
    #1 check_point("1 ns after edge 0");
    #19 check_point("edge 0 after release, clk high");
    @(negedge clk);
    #20 check_point("edge 0 after release, clk low");

    for (int edge_count = 1; edge_count <= 20; edge_count++) begin
      @(posedge clk);
      #20 check_point($sformatf("edge %0d after release, clk high", edge_count));
      @(negedge clk);
      #20 check_point($sformatf("edge %0d after release, clk low", edge_count));
    end

    $display("unknown_outputs = %0d", $countones(driven_unknown) + $countones(open_unknown));
    $finish;
  end

endmodule
