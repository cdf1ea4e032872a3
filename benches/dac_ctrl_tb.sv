`timescale 1ns/1ps

module dac_ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [9:0]  code = '0;
  logic        load = 1'b0;
  logic        cmp;                            // unknown until the latch first fires
  logic [14:0] msb;
  logic [5:0]  lsb;
  logic        extra;
  logic [74:0] trim;
  logic        half;
  logic        sample;
  logic        az;
  logic        strobe;
  logic        cal_done;

  dac_ctrl dut (.*);

  // CLOCK
  // 10 MHz with the first rising edge at 50 ns. The edge times are kept so
  // that the strobe monitors can tell which edge an event belongs to.
  realtime clk_rise_time = -1.0;
  realtime clk_fall_time = -1.0;

  always begin
    #50 clk_rise_time = $realtime;
    clk = 1'b1;
    #50 clk_fall_time = $realtime;
    clk = 1'b0;
  end

  // FAILURES
  int failures = 0;

  task automatic check(input bit pass, input string message);
    if (!pass) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  task automatic finish_run;
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #5ms;
    check(0, "testbench timed out");
    finish_run();
  end

  // ERROR PATTERNS
  // Untrimmed MSB cell errors in LSB and the wire codes that the floor
  // search must return, worked out by hand as floor(16 - 4 x error) held to
  // 0 to 31. A cell exactly level with the held sample is not above it, so
  // it keeps its trial bit.
  real pattern_a_error [0:14] = '{2.0, -2.0, 1.0, -1.0, 0.3, -3.5, 0.0, 3.75,
                                  -4.0, 4.0, -3.75, 0.1, -0.1, 2.6, -0.6};
  int  pattern_a_wire  [0:14] = '{8, 24, 12, 20, 14, 30, 16, 1,
                                  31, 0, 31, 15, 16, 5, 18};
  real pattern_b_error [0:14] = '{-0.3, 0.6, -2.6, 1.5, -1.5, 3.5, -0.25, 0.25,
                                  0.125, -0.125, 3.0, -3.0, 0.9, -0.9, 0.05};
  int  pattern_b_wire  [0:14] = '{17, 13, 26, 10, 22, 2, 17, 15,
                                  15, 16, 4, 28, 12, 19, 15};

  real cell_error [0:14];
  int  expected_wire [0:14];
  int  pattern_id = 0;

  task automatic use_pattern_a;
    for (int cell_index = 0; cell_index < 15; cell_index++) begin
      cell_error[cell_index] = pattern_a_error[cell_index];
      expected_wire[cell_index] = pattern_a_wire[cell_index];
    end
    pattern_id++;
  endtask

  task automatic use_pattern_b(input bit reversed);
    for (int cell_index = 0; cell_index < 15; cell_index++) begin
      cell_error[cell_index] = pattern_b_error[reversed ? 14 - cell_index : cell_index];
      expected_wire[cell_index] = pattern_b_wire[reversed ? 14 - cell_index : cell_index];
    end
    pattern_id++;
  endtask

  // DAC MODEL
  // Levels are in LSB above VCM. A cell that is on adds its 60 LSB main leg
  // and its trim ladder, 4 LSB at wire code 10000, so its error is taken
  // against the 64 LSB of the reference code.
  real vout;
  real held;

  always @(msb or lsb or extra or trim or half or pattern_id) begin
    vout = $itor(lsb);
    vout += $itor(extra);
    for (int cell_index = 0; cell_index < 15; cell_index++)
      if (msb[cell_index] === 1'b1)
        vout += 64.0 + cell_error[cell_index] + ($itor(trim[5 * cell_index +: 5]) - 16.0) * 0.25
                + (half === 1'b1 ? 0.125 : 0.0);
  end

  // COMPARATOR MODEL
  always @(sample or vout)
    if (sample === 1'b1)
      held = vout;

  always @(negedge strobe)
    cmp <= #5 vout > held;

  // CALIBRATION RECORDS
  // Edges are counted like the dac bench: edge 0 is the first rising clock
  // edge after rst_n rises, and cal_done must rise on edge 244. A strobe
  // fall belongs to the edge before it.
  int    edge_index = -1000;
  int    strobe_falls;
  int    strobe_edge [0:99];
  int    sample_edge;
  int    az_edge;
  int    done_edge;
  int    half_errors;
  int    sequence_errors;
  string first_sequence_error;
  int    late_strobes;
  int    park_errors;
  string first_park_error;

  task automatic start_records;
    edge_index = -1;
    strobe_falls = 0;
    sample_edge = -1;
    az_edge = -1;
    done_edge = -1;
    half_errors = 0;
    sequence_errors = 0;
    first_sequence_error = "";
  endtask

  task automatic start_park_records;
    late_strobes = 0;
    park_errors = 0;
    first_park_error = "";
  endtask

  always @(posedge clk)
    edge_index++;

  always @(negedge sample)
    if (rst_n === 1'b1)
      sample_edge = edge_index;

  always @(negedge az)
    if (rst_n === 1'b1)
      az_edge = edge_index;

  always @(posedge cal_done)
    if (rst_n === 1'b1)
      done_edge = edge_index;

  always @(negedge strobe)
    if (rst_n === 1'b1 && edge_index >= 0) begin
      if (cal_done === 1'b1) begin
        late_strobes++;
      end else begin
        if (strobe_falls < 100)
          strobe_edge[strobe_falls] = edge_index;
        strobe_falls++;
        if (half !== 1'b0)
          half_errors++;
      end
    end

  // STROBE EDGES
  // Over the whole run, strobe may fall only with clk and rise only with
  // clk, except where rst_n forces it high.
  int      strobe_glitches = 0;
  realtime first_glitch = -1.0;

  always @(negedge strobe)
    if (rst_n === 1'b1 && (clk !== 1'b0 || $realtime != clk_fall_time)) begin
      if (strobe_glitches == 0)
        first_glitch = $realtime;
      strobe_glitches++;
    end

  always @(posedge strobe)
    if (rst_n === 1'b1 && (clk !== 1'b1 || $realtime != clk_rise_time)) begin
      if (strobe_glitches == 0)
        first_glitch = $realtime;
      strobe_glitches++;
    end

  // SEQUENCE
  // Read in the middle of every cycle, after edge k: the reference code up
  // to edge 17, cell (k - 18) / 15 alone from edge 18 to 242, all off on
  // edge 243, then parked from cal_done on.
  function automatic logic [14:0] one_cell(input int cell_index);
    logic [14:0] result = '0;
    result[cell_index] = 1'b1;
    return result;
  endfunction

  task automatic note_sequence(input bit pass, input string message);
    if (!pass) begin
      if (sequence_errors == 0)
        first_sequence_error = $sformatf("%s after edge %0d", message, edge_index);
      sequence_errors++;
    end
  endtask

  task automatic note_park(input bit pass, input string message);
    if (!pass) begin
      if (park_errors == 0)
        first_park_error = $sformatf("%s at %0t", message, $realtime);
      park_errors++;
    end
  endtask

  always @(negedge clk)
    if (rst_n === 1'b1 && edge_index >= 0) begin
      if (cal_done === 1'b1) begin
        note_park(sample === 1'b0, "sample high");
        note_park(az === 1'b0, "az high");
        note_park(strobe === 1'b1, "strobe low");
        note_park(half === 1'b1, "half off");
      end else if (edge_index < 18) begin
        note_sequence({msb, lsb, extra} === {15'd0, 6'h3f, 1'b1}, "reference code not driven");
        note_sequence(half === 1'b0, "half on");
        note_sequence(sample === (edge_index < 16), "sample wrong");
        note_sequence(az === (edge_index < 17), "az wrong");
      end else if (edge_index < 243) begin
        note_sequence(msb === one_cell((edge_index - 18) / 15),
                      $sformatf("msb %b instead of cell %0d", msb, (edge_index - 18) / 15));
        note_sequence({lsb, extra} === 7'd0, "LSBs or extra on");
        note_sequence({sample, az, half} === 3'b000, "sample, az or half high");
      end else begin
        note_sequence(edge_index == 243, "cal_done late");
        note_sequence({msb, lsb, extra} === 22'd0, "cells on after the last decision");
      end
    end

  // LOADS
  // While check_loads is set, msb and lsb must take the decoded code on an
  // edge where load is high and must not move at any other time.
  bit          check_loads = 0;
  bit          loading = 0;
  logic [14:0] expected_msb;
  logic [5:0]  expected_lsb;
  int          load_errors;
  string       first_load_error;
  int          static_changes;

  function automatic logic [14:0] thermometer_of(input logic [9:0] value);
    logic [14:0] result = '0;
    for (int position = 0; position < value[9:6]; position++)
      result[position] = 1'b1;
    return result;
  endfunction

  task automatic start_load_records;
    expected_msb = msb;
    expected_lsb = lsb;
    load_errors = 0;
    first_load_error = "";
    static_changes = 0;
  endtask

  task automatic note_load(input string message);
    if (load_errors == 0)
      first_load_error = $sformatf("%s at %0t", message, $realtime);
    load_errors++;
  endtask

  always @(posedge clk)
    if (check_loads) begin
      loading = load === 1'b1;
      if (loading) begin
        expected_msb = thermometer_of(code);
        expected_lsb = code[5:0];
      end
      #1;
      if ({msb, lsb} !== {expected_msb, expected_lsb})
        note_load($sformatf("msb %b lsb %b, expected %b %b", msb, lsb, expected_msb, expected_lsb));
    end

  always @(msb or lsb)
    if (check_loads && !(loading && $realtime == clk_rise_time))
      note_load("msb or lsb moved without a load");

  always @(trim or half or extra or sample or az or cal_done)
    if (check_loads)
      static_changes++;

  // Code and load change away from the edge, like the dac bench. Called just
  // after a rising edge, it loads on the next one.
  task automatic load_code(input logic [9:0] value);
    #60 code = value;
    #10 load = 1'b1;
    @(posedge clk);
    #40 load = 1'b0;
  endtask

  bit background_loads = 0;

  initial forever begin
    @(posedge clk);
    if (background_loads) begin
      load_code(10'($urandom_range(1023, 0)));
      repeat (18) @(posedge clk);
    end
  end

  // PHASES
  // rst_n rises 30 ns before a rising edge.
  task automatic release_reset;
    @(posedge clk);
    #70 start_records();
    start_park_records();
    rst_n = 1'b1;
  endtask

  task automatic wait_for_calibration(input string label);
    for (int cycle = 0; cycle < 400 && cal_done !== 1'b1; cycle++)
      @(posedge clk);
    if (cal_done !== 1'b1) begin
      check(0, $sformatf("%s: no cal_done within 400 cycles of reset release", label));
      finish_run();
    end
    #1;
  endtask

  task automatic check_reference(input string label);
    string wrong = "";
    if (msb !== 15'd0)             wrong = {wrong, " msb"};
    if (lsb !== 6'h3f)             wrong = {wrong, " lsb"};
    if (extra !== 1'b1)            wrong = {wrong, " extra"};
    if (trim !== {15{5'b10000}})   wrong = {wrong, " trim"};
    if (half !== 1'b0)             wrong = {wrong, " half"};
    if (sample !== 1'b1)           wrong = {wrong, " sample"};
    if (az !== 1'b1)               wrong = {wrong, " az"};
    if (strobe !== 1'b1)           wrong = {wrong, " strobe"};
    if (cal_done !== 1'b0)         wrong = {wrong, " cal_done"};
    check(wrong == "", {label, ": not the reference state, wrong:", wrong});
  endtask

  task automatic check_calibration(input string label);
    int offset [0:4] = '{3, 6, 9, 12, 14};
    int misplaced = 0;
    string first_misplaced = "";
    int found;

    check(done_edge == 244,
          $sformatf("%s: cal_done rose on edge %0d, expected 244", label, done_edge));
    check(strobe_falls == 75,
          $sformatf("%s: %0d strobe falls before cal_done, expected 75", label, strobe_falls));

    // Decisions take 4, 3, 3, 3 and 2 cycles after each cell swap, and the
    // latch fires in the last cycle of each.
    for (int fall = 0; fall < 75 && fall < strobe_falls; fall++)
      if (strobe_edge[fall] != 18 + 15 * (fall / 5) + offset[fall % 5]) begin
        if (misplaced == 0)
          first_misplaced = $sformatf(", first is fall %0d after edge %0d, expected %0d", fall,
                                      strobe_edge[fall], 18 + 15 * (fall / 5) + offset[fall % 5]);
        misplaced++;
      end
    check(misplaced == 0, $sformatf("%s: %0d strobe falls off the decision schedule%s",
                                    label, misplaced, first_misplaced));

    check(sample_edge == 16, $sformatf("%s: sample fell on edge %0d, expected 16", label, sample_edge));
    check(az_edge == 17, $sformatf("%s: az fell on edge %0d, expected 17", label, az_edge));
    check(sequence_errors == 0, $sformatf("%s: %0d sequence errors, first %s",
                                          label, sequence_errors, first_sequence_error));
    check(half_errors == 0, $sformatf("%s: half not off at %0d decisions", label, half_errors));
    check(half === 1'b1, $sformatf("%s: half not on at cal_done", label));

    for (int cell_index = 0; cell_index < 15; cell_index++) begin
      found = trim[5 * cell_index +: 5];
      check(trim[5 * cell_index +: 5] === 5'(expected_wire[cell_index]),
            $sformatf("%s cell %0d (error %+.3f LSB): trim wire %b (%+.2f LSB), expected %0d (%+.2f LSB)",
                      label, cell_index, cell_error[cell_index], trim[5 * cell_index +: 5], (found - 16) * 0.25,
                      expected_wire[cell_index], (expected_wire[cell_index] - 16) * 0.25));
    end
  endtask

  task automatic check_parked(input string label);
    check(late_strobes == 0, $sformatf("%s: %0d strobe falls after cal_done", label, late_strobes));
    check(park_errors == 0, $sformatf("%s: comparator not parked %0d times, first %s",
                                      label, park_errors, first_park_error));
  endtask

  task automatic check_load_records(input string label);
    check(load_errors == 0, $sformatf("%s: %0d load errors, first %s", label, load_errors, first_load_error));
    check(static_changes == 0,
          $sformatf("%s: trim, half, extra, sample, az or cal_done moved %0d times", label, static_changes));
  endtask

  // RUN
  int    wrong_codes = 0;
  string first_wrong_code = "";

  initial begin
    // Power-up calibration
    use_pattern_a();
    repeat (5) @(posedge clk);
    #70 check_reference("power-up reset");
    release_reset();
    wait_for_calibration("calibration 1");
    check_calibration("calibration 1");

    // Every code at 500 kS/s, with the code moved between loads
    @(posedge clk);
    start_load_records();
    check_loads = 1;
    for (int value = 0; value < 1024; value++) begin
      load_code(10'(value));
      #1;
      if (msb !== thermometer_of(10'(value)) || lsb !== value[5:0] || $countones(msb) != value / 64) begin
        if (wrong_codes == 0)
          first_wrong_code = $sformatf("code %0d gave msb %b lsb %b", value, msb, lsb);
        wrong_codes++;
      end
      repeat (9) @(posedge clk);
      #60 code = ~10'(value);
      repeat (10) @(posedge clk);
    end
    check_loads = 0;
    check(wrong_codes == 0, $sformatf("thermometer decode: %0d of 1024 codes wrong, first %s",
                                      wrong_codes, first_wrong_code));
    check_load_records("loads after calibration 1");
    check_parked("after calibration 1");

    // A reset pulse after calibration, then a reset in the middle of the
    // next calibration, in the last cycle of a decision while strobe is low
    #30 rst_n = 1'b0;
    use_pattern_b(0);
    repeat (4) @(posedge clk);
    #70 check_reference("reset after calibration");
    release_reset();
    wait (edge_index == 132);
    #70 check(strobe === 1'b0, "calibration 2: strobe not low in the last cycle of decision 3 of cell 7");
    rst_n = 1'b0;
    #1 check_reference("reset in the middle of calibration 2");
    use_pattern_b(1);
    repeat (3) @(posedge clk);
    #70 check_reference("reset held after calibration 2 stopped");

    // A full calibration with loads arriving throughout, which must be ignored
    background_loads = 1;
    release_reset();
    wait_for_calibration("calibration 3");
    background_loads = 0;
    check_calibration("calibration 3");

    // Parked through loads
    repeat (25) @(posedge clk);
    start_load_records();
    check_loads = 1;
    for (int count = 0; count < 10; count++) begin
      load_code(10'($urandom_range(1023, 0)));
      repeat (19) @(posedge clk);
    end
    check_loads = 0;
    check_load_records("loads after calibration 3");
    check_parked("after calibration 3");

    check(strobe_glitches == 0, $sformatf("strobe moved away from a clock edge %0d times, first at %0t",
                                          strobe_glitches, first_glitch));
    finish_run();
  end

endmodule
