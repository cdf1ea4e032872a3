// Start-up trim search and code loading for the steering DAC.
module dac_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [9:0]  code,
  input  logic        load,
  input  logic        cmp,
  output logic [14:0] msb,
  output logic [5:0]  lsb,
  output logic        extra,
  output logic [74:0] trim,
  output logic        half,
  output logic        sample,
  output logic        az,
  output logic        strobe,                  // latch clock, low phase evaluates
  output logic        cal_done
);

  localparam logic [4:0] TRIM_MID   = 5'b10000;
  localparam logic [4:0] HOLD_LAST  = 5'd18;   // edge that starts cell 0
  localparam logic [3:0] CELL_LAST  = 4'd14;
  localparam logic [3:0] CELL_TICKS = 4'd15;

  typedef enum logic [1:0] {HOLD, SEARCH, FINISH, RUN} state_t;

  state_t     state;
  logic [4:0] hold_count;
  logic       park;                            // holds the latch in reset
  logic [3:0] cell_index;
  logic [3:0] tick;                            // edges since the cell started

  // DECISION SCHEDULE
  function automatic logic decision_tick(input logic [3:0] value);
    case (value)
      4'd4, 4'd7, 4'd10, 4'd13, 4'd15: return 1'b1;
      default:                          return 1'b0;
    endcase
  endfunction

  logic       decide;
  logic       decide_next;
  logic [2:0] trial_bit;
  logic [6:0] trim_index;

  assign decide      = decision_tick(tick);
  assign decide_next = state == SEARCH && tick != CELL_TICKS && decision_tick(tick + 4'd1);

  always_comb begin
    case (tick)
      4'd4:    trial_bit = 3'd4;
      4'd7:    trial_bit = 3'd3;
      4'd10:   trial_bit = 3'd2;
      4'd13:   trial_bit = 3'd1;
      default: trial_bit = 3'd0;
    endcase
  end

  assign trim_index = {1'b0, cell_index, 2'b00} + {3'b000, cell_index} + {4'b0000, trial_bit};

  // THERMOMETER DECODE
  logic [14:0] thermometer;

  assign thermometer = ~(15'h7fff << code[9:6]);

  // LATCH STROBE
  // park falls on the rising edge that starts the last cycle of a decision,
  // while clk is high, so strobe has no glitch and the latch fires once on
  // the falling edge before the edge that reads cmp.
  assign strobe = clk | park;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= HOLD;
      hold_count <= '0;
      cell_index <= '0;
      tick       <= '0;
      msb        <= '0;
      lsb        <= '1;
      extra      <= 1'b1;
      trim       <= {15{TRIM_MID}};
      half       <= 1'b0;
      sample     <= 1'b1;
      az         <= 1'b1;
      park       <= 1'b1;
      cal_done   <= 1'b0;
    end else begin
      park <= !decide_next;
      case (state)
        HOLD: begin
          hold_count <= hold_count + 5'd1;
          if (hold_count == 5'd16)
            sample <= 1'b0;
          if (hold_count == 5'd17)
            az <= 1'b0;
          if (hold_count == HOLD_LAST) begin
            lsb   <= '0;
            extra <= 1'b0;
            msb   <= 15'd1;
            tick  <= 4'd1;
            state <= SEARCH;
          end
        end

        // The trial bit is 1 while it is decided, so a decision only
        // clears it on cmp and raises the next bit down. Every cell
        // already holds its first trial 10000 from reset.
        SEARCH: begin
          tick <= tick + 4'd1;
          if (decide) begin
            trim[trim_index] <= ~cmp;
            if (trial_bit != 3'd0)
              trim[trim_index - 7'd1] <= 1'b1;
          end
          if (tick == CELL_TICKS) begin
            msb  <= msb << 1;
            tick <= 4'd1;
            cell_index <= cell_index + 4'd1;
            if (cell_index == CELL_LAST)
              state <= FINISH;
          end
        end

        FINISH: begin
          half     <= 1'b1;
          cal_done <= 1'b1;
          state    <= RUN;
        end

        RUN: begin
          if (load) begin
            msb <= thermometer;
            lsb <= code[5:0];
          end
        end
      endcase
    end
  end

endmodule
