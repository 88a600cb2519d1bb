// ------------------------------------------------------------------------------
// sequencer.sv    Start-up, calibration, band search and lock sequence
// ------------------------------------------------------------------------------

module sequencer #(
  parameter int COUNT_W      = 6,
  parameter int ERROR_W      = 11,
  parameter int COARSE_START = 32,
  parameter int FINE_START   = 512,
  parameter int BIAS_START   = 7,
  parameter int RES_START    = 1023,
  parameter int RES_STEP1    = 840
) (
  input  logic                      clk,
  input  logic                      rst_n,

  // Control
  input  logic                      manual,
  input  logic                      restart,
  input  logic                      loss_band,
  input  logic                      gain_skip,

  // Sequence registers
  input  logic [15:0]               startup_wait,
  input  logic [7:0]                reset_cycles,
  input  logic [7:0]                amp_wait,
  input  logic [3:0]                amp_reads,
  input  logic [7:0]                low_wait,
  input  logic [3:0]                restart_limit,
  input  logic [15:0]               check_interval,
  input  logic [7:0]                band_settle,
  input  logic [7:0]                band_first,
  input  logic [9:0]                band_span,
  input  logic [9:0]                band_half,
  input  logic [7:0]                band_skip,
  input  logic [7:0]                read_skip,
  input  logic [2:0]                read_shift,
  input  logic [7:0]                rail_wait,
  input  logic [2:0]                step_limit,
  input  logic [15:0]               acquire_limit,
  input  logic [7:0]                settle_cycles,
  input  logic [7:0]                lock_cycles,
  input  logic [10:0]               lock_window,
  input  logic [7:0]                loss_cycles,
  input  logic [10:0]               loss_window,
  input  logic [7:0]                gain_step,
  input  logic [7:0]                gain_half,
  input  logic [5:0]                gain_window,
  input  logic [5:0]                gain_guard,
  input  logic [15:0]               period,

  // Readings
  input  logic                      comp_sync,
  input  logic                      fb_running,
  input  logic                      k_busy,
  input  logic                      rail_low,
  input  logic                      rail_high,
  input  logic                      sat_low,
  input  logic                      sat_high,
  input  logic [COUNT_W-1:0]        count,
  input  logic signed [ERROR_W-1:0] error,
  input  logic [9:0]                fine_code,

  // DCO and analog controls
  output logic [5:0]                coarse,
  output logic [2:0]                bias,
  output logic [9:0]                res,
  output logic [1:0]                tdc_sel,
  output logic                      div_restart,
  output logic                      pd_rst,
  output logic                      pd_low,
  output logic                      dither_en,
  output logic                      dither_count,
  output logic                      locked,
  output logic                      cal_fail,
  output logic                      dco_dead,

  // Loop filter
  output logic [9:0]                fine_preset,
  output logic                      loop_en,

  // Register updates
  output logic                      loop_write,
  output logic [9:0]                zero_out,
  output logic [15:0]               period_out,
  output logic                      gain_write,
  output logic [15:0]               gain_out,

  // Status
  output logic [3:0]                state_code,
  output logic [2:0]                fail_cause,
  output logic                      gain_invalid,
  output logic [5:0]                cal_band,
  output logic [2:0]                cal_bias,
  output logic [9:0]                cal_res,
  output logic [3:0]                restarts,
  output logic [7:0]                losses,
  output logic [2:0]                coarse_steps,
  output logic signed [15:0]        gain_sum
);

  // ----------------------------------------------------------------------------
  // States
  // ----------------------------------------------------------------------------

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    STARTUP     = 4'd1,
    CALIBRATE   = 4'd2,
    BAND        = 4'd3,
    RECALIBRATE = 4'd4,
    READ        = 4'd5,
    ACQUIRE     = 4'd6,
    GAIN        = 4'd7,
    TRACK       = 4'd8,
    LOCKED      = 4'd9,
    FAIL        = 4'd10
  } state_t;

  typedef enum logic [1:0] {
    ACQ_RESTART,
    ACQ_PULL,
    ACQ_RUN
  } acquire_t;

  localparam logic [2:0] CAUSE_NONE     = 3'd0;
  localparam logic [2:0] CAUSE_BIAS     = 3'd1;
  localparam logic [2:0] CAUSE_RAIL     = 3'd2;
  localparam logic [2:0] CAUSE_DEAD     = 3'd3;
  localparam logic [2:0] CAUSE_STEPS    = 3'd4;
  localparam logic [2:0] CAUSE_TIMEOUT  = 3'd5;
  localparam logic [2:0] CAUSE_READINGS = 3'd6;

  state_t   state;
  acquire_t acquire;

  assign state_code = state;

  // ----------------------------------------------------------------------------
  // Blocks
  // ----------------------------------------------------------------------------

  logic       amp_start, amp_check, amp_clear;
  logic [2:0] amp_bias;
  logic [9:0] amp_res;
  logic       amp_pd_rst, amp_pd_low, amp_busy, amp_done;
  logic       amp_fail_bias, amp_fail_rail, amp_dead, amp_alive;

  assign amp_clear = !(state == CALIBRATE || state == RECALIBRATE || state == ACQUIRE
                       || state == GAIN || state == TRACK || state == LOCKED);

  amp_cal #(
    .BIAS_START (BIAS_START),
    .RES_START  (RES_START),
    .RES_STEP1  (RES_STEP1)
  ) u_amp_cal (
    .clk          (clk),
    .rst_n        (rst_n),
    .clear        (amp_clear),
    .start        (amp_start),
    .check        (amp_check),
    .comp_sync    (comp_sync),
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

  logic       band_start, band_clear;
  logic [5:0] band_coarse, band_found;
  logic [9:0] band_fine;
  logic       band_restart, band_busy, band_done;
  logic       saturated, late;

  // A saturated word has its clamp's sign in the error register
  assign saturated  = sat_low || sat_high;
  assign late       = !error[ERROR_W-1] && (error != '0);
  assign band_clear = !(state == BAND || state == RECALIBRATE);

  band_search #(
    .COUNT_W    (COUNT_W),
    .FINE_START (FINE_START)
  ) u_band_search (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (band_clear),
    .start       (band_start),
    .count       (count),
    .saturated   (saturated),
    .late        (late),
    .band_settle (band_settle),
    .band_first  (band_first),
    .band_span   (band_span),
    .band_half   (band_half),
    .band_skip   (band_skip),
    .coarse      (band_coarse),
    .fine        (band_fine),
    .div_restart (band_restart),
    .busy        (band_busy),
    .done        (band_done),
    .band        (band_found)
  );

  logic        read_start, read_clear;
  logic [1:0]  read_sel;
  logic        read_busy, read_done, read_invalid;
  logic [9:0]  read_zero;
  logic [15:0] read_period;

  assign read_clear = (state != READ);

  tdc_average #(
    .COUNT_W (COUNT_W)
  ) u_tdc_average (
    .clk        (clk),
    .rst_n      (rst_n),
    .clear      (read_clear),
    .start      (read_start),
    .count      (count),
    .saturated  (saturated),
    .read_skip  (read_skip),
    .read_shift (read_shift),
    .tdc_sel    (read_sel),
    .busy       (read_busy),
    .done       (read_done),
    .invalid    (read_invalid),
    .zero       (read_zero),
    .period     (read_period)
  );

  logic        gain_start, gain_clear;
  logic        gain_busy, gain_measuring, gain_open, gain_done, gain_valid;
  logic [9:0]  gain_code;
  logic [15:0] gain_found;

  // The division ends during the lock count, so the estimate lives on in
  // TRACK and LOCKED.
  assign gain_clear = !(state == GAIN || state == TRACK || state == LOCKED);

  gain_estimate #(
    .COUNT_W (COUNT_W)
  ) u_gain_estimate (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (gain_clear),
    .start       (gain_start),
    .count       (count),
    .saturated   (saturated),
    .fine_code   (fine_code),
    .period      (period),
    .gain_step   (gain_step),
    .gain_half   (gain_half),
    .gain_window (gain_window),
    .gain_guard  (gain_guard),
    .busy        (gain_busy),
    .measuring   (gain_measuring),
    .open        (gain_open),
    .code        (gain_code),
    .done        (gain_done),
    .valid       (gain_valid),
    .gain        (gain_found),
    .slope_sum   (gain_sum)
  );

  logic lock_enable, settled, in_lock, loss;

  assign lock_enable = (state == ACQUIRE && acquire == ACQ_RUN)
                    || state == TRACK || state == LOCKED;

  lock_detect #(
    .ERROR_W (ERROR_W)
  ) u_lock_detect (
    .clk           (clk),
    .rst_n         (rst_n),
    .enable        (lock_enable),
    .error         (error),
    .settle_cycles (settle_cycles),
    .lock_cycles   (lock_cycles),
    .lock_window   (lock_window),
    .loss_cycles   (loss_cycles),
    .loss_window   (loss_window),
    .settled       (settled),
    .in_lock       (in_lock),
    .loss          (loss)
  );

  // ----------------------------------------------------------------------------
  // Dead DCO
  // ----------------------------------------------------------------------------

  // FB stopping after it had run counts as a dead DCO. FB that never started
  // does not, so a bench with FB tied low still runs the sequence.
  // While the amplitude searches run, a trial code may stop the tank, and
  // where the divider does not run on its own (ss_hot) FB stops with it.
  // amp_cal counts that trial's read as below and kicks the tank at the next
  // trial, and reports a dead kept code itself, so FB is not watched there.
  logic fb_was_running, fb_stopped, active, searching, dead_event;

  assign active     = !(state == IDLE || state == STARTUP || state == FAIL);
  assign searching  = (state == CALIBRATE || state == RECALIBRATE);
  assign fb_stopped = fb_was_running && !fb_running;
  assign dead_event = active && (amp_dead || (fb_stopped && !searching));

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  logic [15:0] timer;
  logic [15:0] check_timer;
  logic [7:0]  wait_cycles;
  logic [7:0]  clear_run;
  logic [11:0] held_run;
  logic [5:0]  band;
  logic        restart_flag;
  logic        rail_counts;
  logic        rail_held;
  logic        checking;
  logic        gain_near;

  // A rail normally counts only after rail_wait cycles out of saturation, to
  // ignore the restart transient. A band that is off by more than the fine
  // range keeps the TDC saturated, so a rail also counts once it has been
  // held for 16 times rail_wait cycles without a word saturated against it.
  assign rail_held   = (rail_high && !(saturated && error[ERROR_W-1]))
                    || (rail_low && !(saturated && late));
  assign rail_counts = (rail_low || rail_high)
                    && (clear_run >= rail_wait || held_run >= {rail_wait, 4'b0000});

  assign checking  = (state == ACQUIRE || state == GAIN || state == TRACK || state == LOCKED);
  assign gain_near = (state == GAIN) || (state == ACQUIRE && acquire == ACQ_RUN && settled);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= STARTUP;
      acquire        <= ACQ_RESTART;
      timer          <= '0;
      check_timer    <= '0;
      wait_cycles    <= '0;
      clear_run      <= '0;
      held_run       <= '0;
      band           <= 6'(COARSE_START);
      restart_flag   <= 1'b0;
      fb_was_running <= 1'b0;
      amp_start      <= 1'b0;
      amp_check      <= 1'b0;
      band_start     <= 1'b0;
      read_start     <= 1'b0;
      gain_start     <= 1'b0;
      loop_write     <= 1'b0;
      zero_out       <= '0;
      period_out     <= '0;
      gain_write     <= 1'b0;
      gain_out       <= '0;
      fail_cause     <= CAUSE_NONE;
      gain_invalid   <= 1'b0;
      dco_dead       <= 1'b0;
      cal_band       <= 6'(COARSE_START);
      cal_bias       <= 3'(BIAS_START);
      cal_res        <= 10'(RES_START);
      restarts       <= '0;
      losses         <= '0;
      coarse_steps   <= '0;
    end else begin
      amp_start      <= 1'b0;
      amp_check      <= 1'b0;
      band_start     <= 1'b0;
      read_start     <= 1'b0;
      gain_start     <= 1'b0;
      loop_write     <= 1'b0;
      gain_write     <= 1'b0;
      restart_flag   <= 1'b0;
      fb_was_running <= fb_running;

      if (amp_alive)
        dco_dead <= 1'b0;

      if (gain_done && !gain_clear) begin
        gain_invalid <= !gain_valid;
        gain_out     <= gain_found;
        gain_write   <= gain_valid;
      end

      // Mode and restarts
      if (manual) begin
        state <= IDLE;
      end else if (state == IDLE || restart) begin
        state        <= STARTUP;
        timer        <= '0;
        fail_cause   <= CAUSE_NONE;
        gain_invalid <= 1'b0;
        dco_dead     <= 1'b0;
        restarts     <= '0;
        losses       <= '0;
        coarse_steps <= '0;
      end else if (dead_event) begin
        dco_dead <= 1'b1;
        timer    <= '0;
        if (restarts >= restart_limit) begin
          state      <= FAIL;
          fail_cause <= CAUSE_DEAD;
        end else begin
          state    <= STARTUP;
          restarts <= restarts + 4'd1;
        end
      end else begin
        // Low-threshold check while the loop runs. A check that falls due
        // during the fine-gain estimate, or just before it, waits for its end.
        if (checking && !amp_busy) begin
          if ({1'b0, check_timer} + 17'd1 < {1'b0, check_interval}) begin
            check_timer <= check_timer + 16'd1;
          end else if (!gain_near) begin
            check_timer <= '0;
            amp_check   <= 1'b1;
          end
        end

        case (state)
          STARTUP: begin
            timer <= timer + 16'd1;
            if ({1'b0, timer} + 17'd1 >= {1'b0, startup_wait}) begin
              band      <= 6'(COARSE_START);
              amp_start <= 1'b1;
              state     <= CALIBRATE;
            end
          end

          // Amplitude at the start band, then at the lower band of the last pair
          CALIBRATE, RECALIBRATE: begin
            if (amp_done) begin
              if (amp_fail_bias || amp_fail_rail) begin
                fail_cause <= amp_fail_bias ? CAUSE_BIAS : CAUSE_RAIL;
                state      <= FAIL;
              end else begin
                cal_bias <= amp_bias;
                cal_res  <= amp_res;
                band_start <= 1'b1;
                state      <= BAND;
              end
            end
          end

          BAND: begin
            // Calibration at the slower band of the last pair, then its retry
            if (band_done) begin
              band     <= band_found;
              cal_band <= band_found;
              if (band_busy) begin
                amp_start <= 1'b1;
                state     <= RECALIBRATE;
              end else begin
                read_start <= 1'b1;
                state      <= READ;
              end
            end
          end

          READ: begin
            if (read_done) begin
              if (read_invalid) begin
                fail_cause <= CAUSE_READINGS;
                state      <= FAIL;
              end else begin
                zero_out     <= read_zero;
                period_out   <= read_period;
                loop_write   <= 1'b1;
                coarse_steps <= '0;
                wait_cycles  <= '0;
                check_timer  <= '0;
                acquire      <= ACQ_RESTART;
                state        <= ACQUIRE;
              end
            end
          end

          ACQUIRE: begin
            case (acquire)
              // Pull codes in place and the loop gain recomputed, then one
              // restart pulse
              ACQ_RESTART: begin
                wait_cycles <= wait_cycles + 8'd1;
                timer       <= '0;
                clear_run   <= '0;
                held_run    <= '0;
                if ({1'b0, wait_cycles} + 9'd1 >= {1'b0, band_first}
                    && {1'b0, wait_cycles} + 9'd1 >= {1'b0, band_settle} && !k_busy) begin
                  restart_flag <= 1'b1;
                  wait_cycles  <= '0;
                  acquire      <= ACQ_PULL;
                end
              end

              // The restart leaves FB 0.5 to 2 ns late, which the clamped loop
              // takes hundreds of cycles to recover. The pull codes move the
              // phase early until it reaches the lock point, and the loop then
              // closes from the mid-scale code. timer counts edges after the
              // restart.
              ACQ_PULL: begin
                timer <= timer + 16'd1;
                if ({1'b0, timer} + 17'd1 >= 17'(band_first)
                    && (!late || {1'b0, timer} + 17'd1 >= 17'(band_first) + 17'(band_span))) begin
                  timer   <= '0;
                  acquire <= ACQ_RUN;
                end
              end

              ACQ_RUN: begin
                timer <= timer + 16'd1;
                if (saturated)
                  clear_run <= '0;
                else if (clear_run != 8'hFF)
                  clear_run <= clear_run + 8'd1;

                if (!rail_held)
                  held_run <= '0;
                else if (held_run != 12'hFFF)
                  held_run <= held_run + 12'd1;

                if (rail_counts) begin
                  if (coarse_steps >= step_limit
                      || (rail_high && band == 6'd63) || (rail_low && band == 6'd0)) begin
                    fail_cause <= CAUSE_STEPS;
                    state      <= FAIL;
                  end else begin
                    band         <= rail_high ? band + 6'd1 : band - 6'd1;
                    coarse_steps <= coarse_steps + 3'd1;
                    wait_cycles  <= '0;
                    acquire      <= ACQ_RESTART;
                  end
                end else if (settled) begin
                  // the estimate starts only once a running check has ended
                  if (!amp_busy && !amp_check) begin
                    if (gain_skip) begin
                      timer <= '0;
                      state <= TRACK;
                    end else begin
                      gain_start <= 1'b1;
                      state      <= GAIN;
                    end
                  end
                end else if ({1'b0, timer} + 17'd1 >= {1'b0, acquire_limit}) begin
                  fail_cause <= CAUSE_TIMEOUT;
                  state      <= FAIL;
                end
              end

              default: acquire <= ACQ_RESTART;
            endcase
          end

          GAIN: begin
            if (!gain_measuring && !gain_start) begin
              timer <= '0;
              state <= TRACK;
            end
          end

          TRACK: begin
            timer <= timer + 16'd1;
            if (in_lock) begin
              check_timer <= '0;
              state       <= LOCKED;
            end else if ({1'b0, timer} + 17'd1 >= {1'b0, acquire_limit}) begin
              fail_cause <= CAUSE_TIMEOUT;
              state      <= FAIL;
            end
          end

          LOCKED: begin
            if (loss) begin
              losses <= (losses == 8'hFF) ? losses : losses + 8'd1;
              if (loss_band) begin
                band_start <= 1'b1;
                state      <= BAND;
              end else begin
                coarse_steps <= '0;
                wait_cycles  <= '0;
                acquire      <= ACQ_RESTART;
                state        <= ACQUIRE;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  // Codes and controls are registered, so the DCO and the analog blocks see
  // no decode glitches when the state changes.
  logic       at_start, pulling;
  logic [5:0] pull_band;

  assign at_start  = (state == IDLE || state == STARTUP || state == FAIL);
  assign pulling   = (state == ACQUIRE && acquire != ACQ_RUN);
  assign pull_band = (band == 6'd63) ? band : band + 6'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse       <= 6'(COARSE_START);
      bias         <= 3'(BIAS_START);
      res          <= 10'(RES_START);
      tdc_sel      <= 2'd0;
      div_restart  <= 1'b0;
      pd_rst       <= 1'b0;
      pd_low       <= 1'b0;
      dither_en    <= 1'b0;
      dither_count <= 1'b0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      case (state)
        IDLE, STARTUP, FAIL, CALIBRATE: coarse <= 6'(COARSE_START);
        BAND:                           coarse <= band_coarse;
        ACQUIRE:                        coarse <= pulling ? pull_band : band;
        default:                        coarse <= band;
      endcase

      if (at_start) begin
        bias <= 3'(BIAS_START);
        res  <= 10'(RES_START);
      end else if (state == CALIBRATE || state == RECALIBRATE) begin
        bias <= amp_bias;
        res  <= amp_res;
      end else begin
        bias <= cal_bias;
        res  <= cal_res;
      end

      tdc_sel      <= (state == READ) ? read_sel : 2'd0;
      div_restart  <= (state == BAND && band_restart) || restart_flag;
      pd_rst       <= amp_pd_rst && !amp_clear;
      pd_low       <= amp_pd_low && !amp_clear;
      dither_en    <= !at_start;
      dither_count <= (state == READ || state == GAIN);
      locked       <= (state == LOCKED) && !loss && !dead_event && !manual;
      cal_fail     <= (state == FAIL);
    end
  end

  // Loop filter inputs, registered inside the filter
  always_comb begin
    fine_preset = 10'(FINE_START);
    loop_en     = 1'b0;
    case (state)
      BAND: fine_preset = band_fine;
      ACQUIRE: begin
        fine_preset = pulling ? 10'd1023 : 10'(FINE_START);
        loop_en     = (acquire == ACQ_RUN);
      end
      GAIN: begin
        fine_preset = gain_code;
        loop_en     = !gain_open;
      end
      TRACK, LOCKED: loop_en = 1'b1;
      default: ;
    endcase
  end

endmodule
