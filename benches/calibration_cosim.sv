// ------------------------------------------------------------------------------
// calibration_cosim.sv    Amplitude calibration logic for the calibration bench
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

// ngspice lists the vectors MSB first:
//   in   ckr comp
//   out  coarse[5:0] bias[2:0] res[9:0] pd_rst pd_low finished failed
module calibration_cosim (
  input  logic [1:0]  in_bus,
  output logic [22:0] out_bus
);

  // ----------------------------------------------------------------------------
  // Port vectors
  // ----------------------------------------------------------------------------

  logic       ckr, comp;
  logic [5:0] coarse;
  logic [2:0] bias;
  logic [9:0] res;
  logic       pd_rst, pd_low, finished, failed;

  assign {ckr, comp} = in_bus;
  assign out_bus     = {coarse, bias, res, pd_rst, pd_low, finished, failed};

  // ----------------------------------------------------------------------------
  // Trial waits at their reset values
  // ----------------------------------------------------------------------------

  logic       rst_n = 1'b1;
  logic [7:0] reset_cycles, amp_wait, low_wait;
  logic [3:0] amp_reads;

  regs u_regs (
    .clk          (ckr),
    .rst_n        (rst_n),
    .reg_we       (1'b0),
    .reg_addr     (6'h00),
    .reg_wdata    (16'h0000),
    .reset_cycles (reset_cycles),
    .amp_wait     (amp_wait),
    .amp_reads    (amp_reads),
    .low_wait     (low_wait)
  );

  // ----------------------------------------------------------------------------
  // Comparator synchroniser, as in osarq_logic
  // ----------------------------------------------------------------------------

  logic [1:0] comp_meta;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)
      comp_meta <= 2'b00;
    else
      comp_meta <= {comp_meta[0], comp};

  // ----------------------------------------------------------------------------
  // Both calibration steps
  // ----------------------------------------------------------------------------

  localparam int BIAS_START = 7;
  localparam int RES_START  = 1023;
  localparam int RES_STEP1  = 840;

  logic       amp_start, amp_clear;
  logic [2:0] amp_bias;
  logic [9:0] amp_res;
  logic       amp_pd_rst, amp_pd_low, amp_busy, amp_done;
  logic       amp_fail_bias, amp_fail_rail, amp_dead, amp_alive;

  amp_cal #(
    .BIAS_START (BIAS_START),
    .RES_START  (RES_START),
    .RES_STEP1  (RES_STEP1)
  ) u_amp (
    .clk          (ckr),
    .rst_n        (rst_n),
    .clear        (amp_clear),
    .start        (amp_start),
    .check        (1'b0),
    .comp_sync    (comp_meta[1]),
    .reset_cycles (reset_cycles),
    .amp_wait     (amp_wait),
    .amp_reads    (amp_reads),
    .low_wait     (low_wait),
    .bias         (amp_bias),
    .res          (amp_res),
    .pd_rst       (amp_pd_rst),
    .pd_low       (amp_pd_low),
    .busy         (amp_busy),
    .done         (amp_done),
    .fail_bias    (amp_fail_bias),
    .fail_rail    (amp_fail_rail),
    .dead         (amp_dead),
    .alive        (amp_alive)
  );

  // ----------------------------------------------------------------------------
  // Bench sequence
  // ----------------------------------------------------------------------------

  // The sequencer's start-up wait and band search are replaced by plusarg
  // counts, so the bench pays only for what it measures. A second band of -1
  // means that the run calibrates at the first band alone.
  int start_cycles  = 16;
  int move_cycles   = 16;
  int band_first    = 32;
  int band_second   = -1;
  int trial_log     = 0;
  int trial_file    = 0;

  typedef enum logic [2:0] {
    STARTUP,
    CALIBRATE,
    MOVE,
    HOLD,
    FAIL
  } state_t;

  state_t      state;
  logic [15:0] timer;
  logic        second_done;
  logic [2:0]  cal_bias;
  logic [9:0]  cal_res;
  int          trials;

  assign amp_clear = (state == FAIL);

  initial begin
    void'($value$plusargs("start_cycles=%d", start_cycles));
    void'($value$plusargs("move_cycles=%d", move_cycles));
    void'($value$plusargs("band_first=%d", band_first));
    void'($value$plusargs("band_second=%d", band_second));
    // ngspice takes a plusarg's value for an expression, so only a flag is
    // passed and the file name is fixed
    void'($value$plusargs("trials=%d", trial_log));
    if (trial_log != 0)
      trial_file = $fopen("calibration_trials.txt", "w");
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
  end

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      state       <= STARTUP;
      timer       <= '0;
      amp_start   <= 1'b0;
      second_done <= 1'b0;
      coarse      <= 6'(band_first);
      cal_bias    <= 3'(BIAS_START);
      cal_res     <= 10'(RES_START);
    end else begin
      amp_start <= 1'b0;

      case (state)
        STARTUP: begin
          timer <= timer + 16'd1;
          if ({16'd0, timer} + 32'd1 >= 32'(start_cycles)) begin
            timer     <= '0;
            amp_start <= 1'b1;
            state     <= CALIBRATE;
          end
        end

        // A dead tank ends the run as a failure; the sequencer would restart
        // from the start codes and reach the same trial again.
        CALIBRATE: begin
          if (amp_dead) begin
            state <= FAIL;
          end else if (amp_done) begin
            if (amp_fail_bias || amp_fail_rail) begin
              state <= FAIL;
            end else begin
              cal_bias <= amp_bias;
              cal_res  <= amp_res;
              if (band_second >= 0 && !second_done) begin
                coarse      <= 6'(band_second);
                second_done <= 1'b1;
                state       <= MOVE;
              end else begin
                state <= HOLD;
              end
            end
          end
        end

        MOVE: begin
          timer <= timer + 16'd1;
          if ({16'd0, timer} + 32'd1 >= 32'(move_cycles)) begin
            timer     <= '0;
            amp_start <= 1'b1;
            state     <= CALIBRATE;
          end
        end

        default: ;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Outputs, registered as the sequencer registers them
  // ----------------------------------------------------------------------------

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      bias     <= 3'(BIAS_START);
      res      <= 10'(RES_START);
      pd_rst   <= 1'b0;
      pd_low   <= 1'b0;
      finished <= 1'b0;
      failed   <= 1'b0;
    end else begin
      case (state)
        CALIBRATE: begin
          bias <= amp_bias;
          res  <= amp_res;
        end
        MOVE, HOLD: begin
          bias <= cal_bias;
          res  <= cal_res;
        end
        default: begin
          bias <= 3'(BIAS_START);
          res  <= 10'(RES_START);
        end
      endcase
      pd_rst   <= amp_pd_rst && state == CALIBRATE;
      pd_low   <= amp_pd_low && state == CALIBRATE;
      finished <= (state == HOLD || state == FAIL);
      failed   <= (state == FAIL);
    end
  end

  // ----------------------------------------------------------------------------
  // Trial log
  // ----------------------------------------------------------------------------

  logic finished_logged = 1'b0;

  initial trials = 0;

  always @(posedge ckr) begin
    if (trial_file != 0 && rst_n) begin
      if (amp_pd_rst && u_amp.phase == u_amp.RESET && u_amp.cycles == 8'd0) begin
        trials = trials + 1;
        // the trial's own codes, which a restart after a dead read hides at first
        $fdisplay(trial_file, "trial %0d time %0t band %0d bias %0d res %0d",
                  trials, $time, coarse, u_amp.bias_code, u_amp.res_trial);
        $fflush(trial_file);
      end
      if (u_amp.phase == u_amp.READ)
        $fdisplay(trial_file, "read %0d time %0t comp %0d", trials, $time, comp_meta[1]);
      if (u_amp.phase == u_amp.DECIDE)
        $fdisplay(trial_file, "decide %0d time %0t above %0d running %0d",
                  trials, $time, u_amp.above, !u_amp.dead_read);
      if (finished && !finished_logged) begin
        finished_logged = 1'b1;
        $fdisplay(trial_file, "finished time %0t band %0d bias %0d res %0d failed %0d",
                  $time, coarse, bias, res, failed);
        $fflush(trial_file);
      end
    end
  end

endmodule
