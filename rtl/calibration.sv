// Start-up calibration of the converter's mode and switching frequency.
// After reset the logic runs Normal at 2 MHz and looks for eight consecutive above decisions,
// moving to High if they do not come in time. It then halves the switching frequency while eight
// decisions after each step stay above, keeps the last frequency that held, and raises done, which
// stops its own clock and the comparator strobe.
module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       above,
    input  logic       force_en,
    input  logic       force_mode,
    input  logic [1:0] force_freq,
    output logic       mode,
    output logic [1:0] freq,
    output logic       done,
    output logic       sense_enable,
    output logic       logic_clock_enable
);

  // Cycle counts at the 2 MHz logic clock
  localparam int NORMAL_TIMEOUT = 48;
  localparam int HIGH_TIMEOUT   = 80;
  localparam int SETTLE_CYCLES  = 12;
  localparam int RUN_LENGTH     = 8;

  localparam logic       NORMAL   = 1'b0;
  localparam logic       HIGH     = 1'b1;
  localparam logic [1:0] FREQ_2M   = 2'd0;
  localparam logic [1:0] FREQ_1M   = 2'd1;
  localparam logic [1:0] FREQ_500K = 2'd2;

  typedef enum logic [2:0] {
    FIRST,
    HUNT_NORMAL,
    HUNT_HIGH,
    SETTLE,
    CHECK,
    FINISHED
  } state_t;

  state_t     state;
  logic [6:0] timer;
  logic [2:0] run;
  logic       failed;
  logic       mode_setting;
  logic [1:0] freq_setting;
  logic       finished;

  // above is sampled on the same edge that strobes the comparator, so each sample is the
  // decision of the previous edge. The hold margin is the comparator's own clock-to-output delay.
  wire run_complete = above && run == 3'(RUN_LENGTH - 1);
  wire check_failed = failed || !above;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= FIRST;
      timer        <= '0;
      run          <= '0;
      failed       <= 1'b0;
      mode_setting <= NORMAL;
      freq_setting <= FREQ_2M;
      finished     <= 1'b0;
    end else begin
      case (state)
        // The comparator bit may still be the one from before reset
        FIRST: begin
          state <= HUNT_NORMAL;
          timer <= 7'd1;
        end

        HUNT_NORMAL, HUNT_HIGH: begin
          timer <= timer + 7'd1;
          run   <= above ? run + 3'd1 : 3'd0;
          if (run_complete) begin
            state        <= SETTLE;
            timer        <= '0;
            freq_setting <= FREQ_1M;
          end else if (state == HUNT_NORMAL && timer == 7'(NORMAL_TIMEOUT - 1)) begin
            state        <= HUNT_HIGH;
            timer        <= '0;
            run          <= '0;
            mode_setting <= HIGH;
          end else if (state == HUNT_HIGH && timer == 7'(HIGH_TIMEOUT - 1)) begin
            state    <= FINISHED;
            finished <= 1'b1;
          end
        end

        SETTLE: begin
          timer <= timer + 7'd1;
          if (timer == 7'(SETTLE_CYCLES - 1)) begin
            state  <= CHECK;
            timer  <= '0;
            failed <= 1'b0;
          end
        end

        CHECK: begin
          timer  <= timer + 7'd1;
          failed <= check_failed;
          if (timer == 7'(RUN_LENGTH - 1)) begin
            timer <= '0;
            if (check_failed) begin
              state        <= FINISHED;
              finished     <= 1'b1;
              freq_setting <= freq_setting - 2'd1;
            end else if (freq_setting == FREQ_500K) begin
              state    <= FINISHED;
              finished <= 1'b1;
            end else begin
              state        <= SETTLE;
              freq_setting <= freq_setting + 2'd1;
            end
          end
        end

        default: begin
          state    <= FINISHED;
          finished <= 1'b1;
        end
      endcase
    end
  end

  // Test override
  // The override is held off while rst_n is low, so that the outputs show the reset setting even
  // with force_en floating. A forced code of 3 has no divider behind it, so it selects 0.5 MHz.
  wire       forced      = force_en && rst_n;
  wire [1:0] forced_freq = force_freq == 2'd3 ? FREQ_500K : force_freq;

  assign mode = forced ? force_mode : mode_setting;
  assign freq = forced ? forced_freq : freq_setting;

  assign done               = finished;
  assign sense_enable       = !finished;
  assign logic_clock_enable = !finished;

endmodule
