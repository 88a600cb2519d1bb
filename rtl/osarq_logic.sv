// ------------------------------------------------------------------------------
// osarq_logic.sv    PLL loop logic top level
// ------------------------------------------------------------------------------

module osarq_logic #(
  parameter int TDC_BITS = 40
) (
  input  logic                ckr,
  input  logic                rst_n,

  input  logic [TDC_BITS-1:0] tdc_word,
  input  logic                tdc_sign,
  input  logic                tdc_done,
  input  logic                comp,

  input  logic                reg_we,
  input  logic [5:0]          reg_addr,
  input  logic [15:0]         reg_wdata,
  output logic [15:0]         reg_rdata,

  output logic [5:0]          coarse,
  output logic [30:0]         fine_t,
  output logic [4:0]          fine_b,
  output logic [2:0]          bias,
  output logic [9:0]          res,

  output logic [1:0]          tdc_sel,
  output logic [1:0]          dither,
  output logic                tdc_clr,
  output logic                div_restart,
  output logic                pd_rst,
  output logic                ckr_sel,
  output logic                locked,

  input  logic                \ref ,
  input  logic                fb,
  output logic                pd_low,
  output logic                cal_fail,
  output logic                dco_dead
);

  // ----------------------------------------------------------------------------
  // Reset values
  // ----------------------------------------------------------------------------

  localparam int COUNT_W      = $clog2(TDC_BITS + 1);
  localparam int ERROR_W      = 11;
  localparam int FINE_RESET   = 512;
  localparam int ZERO_RESET   = TDC_BITS * 8;
  localparam int PERIOD_RESET = 500;
  localparam int GAIN_RESET   = 5000;

  // ----------------------------------------------------------------------------
  // Status synchronisers
  // ----------------------------------------------------------------------------

  logic [1:0] comp_meta, done_meta;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      comp_meta <= 2'b00;
      done_meta <= 2'b00;
    end else begin
      comp_meta <= {comp_meta[0], comp};
      done_meta <= {done_meta[0], tdc_done};
    end
  end

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  logic               loop_en, dither_en, dither_count;
  logic [9:0]         fine_preset, fine_code;
  logic [9:0]         zero, limit;
  logic [15:0]        period, gain;
  logic [3:0]         alpha_shift, rho_mult;
  logic [4:0]         rho_shift;
  logic               coefficient_write;
  logic [COUNT_W-1:0] ones;
  logic               clamp_high, clamp_low;
  logic               sat_low, sat_high, k_busy, rail_low, rail_high;
  logic [17:0]        k_gain;
  logic [COUNT_W-1:0] count;
  logic signed [ERROR_W-1:0] error;

  logic               reg_loop_en, reg_dither_en, reg_dither_count, reg_ckr_sel, reg_div_restart;
  logic               reg_pd_rst, reg_tdc_clr, lock_flag, manual, reg_pd_low;
  logic               loss_band, gain_skip, restart;
  logic [1:0]         reg_tdc_sel;
  logic [5:0]         reg_coarse;
  logic [9:0]         reg_fine;
  logic [2:0]         reg_bias;
  logic [9:0]         reg_res;

  logic [15:0]        startup_wait, check_interval, acquire_limit;
  logic [7:0]         reset_cycles, amp_wait, low_wait, band_settle, band_first;
  logic [7:0]         read_skip, rail_wait, settle_cycles, lock_cycles, loss_cycles;
  logic [7:0]         gain_step, gain_half;
  logic [3:0]         amp_reads, restart_limit;
  logic [9:0]         band_span, band_half;
  logic [7:0]         band_skip;
  logic [2:0]         read_shift, step_limit;
  logic [10:0]        lock_window, loss_window;
  logic [5:0]         gain_window, gain_guard;

  logic [5:0]         seq_coarse;
  logic [2:0]         seq_bias;
  logic [9:0]         seq_res, seq_fine;
  logic [1:0]         seq_tdc_sel;
  logic               seq_div_restart, seq_pd_rst, seq_pd_low, seq_dither_en, seq_dither_count;
  logic               seq_locked, seq_loop_en;
  logic               seq_loop_write, seq_gain_write;
  logic [9:0]         seq_zero;
  logic [15:0]        seq_period, seq_gain;
  logic [3:0]         seq_state;
  logic [2:0]         fail_cause;
  logic               gain_invalid;
  logic [5:0]         cal_band;
  logic [2:0]         cal_bias;
  logic [9:0]         cal_res;
  logic [3:0]         restarts;
  logic [7:0]         losses;
  logic [2:0]         coarse_steps;
  logic signed [15:0] gain_sum;
  logic               fb_running, running_sync;

  regs #(
    .COUNT_W      (COUNT_W),
    .FINE_RESET   (FINE_RESET),
    .ZERO_RESET   (ZERO_RESET),
    .PERIOD_RESET (PERIOD_RESET),
    .GAIN_RESET   (GAIN_RESET)
  ) u_regs (
    .clk               (ckr),
    .rst_n             (rst_n),
    .reg_we            (reg_we),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_rdata         (reg_rdata),
    .loop_en           (reg_loop_en),
    .dither_en         (reg_dither_en),
    .dither_count      (reg_dither_count),
    .tdc_sel           (reg_tdc_sel),
    .ckr_sel           (reg_ckr_sel),
    .div_restart       (reg_div_restart),
    .pd_rst            (reg_pd_rst),
    .tdc_clr           (reg_tdc_clr),
    .lock_flag         (lock_flag),
    .manual            (manual),
    .pd_low            (reg_pd_low),
    .loss_band         (loss_band),
    .gain_skip         (gain_skip),
    .restart           (restart),
    .coarse            (reg_coarse),
    .fine              (reg_fine),
    .bias              (reg_bias),
    .res               (reg_res),
    .zero              (zero),
    .period            (period),
    .gain              (gain),
    .alpha_shift       (alpha_shift),
    .rho_mult          (rho_mult),
    .rho_shift         (rho_shift),
    .coefficient_write (coefficient_write),
    .startup_wait      (startup_wait),
    .reset_cycles      (reset_cycles),
    .amp_wait          (amp_wait),
    .amp_reads         (amp_reads),
    .low_wait          (low_wait),
    .restart_limit     (restart_limit),
    .check_interval    (check_interval),
    .band_settle       (band_settle),
    .band_first        (band_first),
    .band_span         (band_span),
    .band_half         (band_half),
    .band_skip         (band_skip),
    .read_skip         (read_skip),
    .read_shift        (read_shift),
    .rail_wait         (rail_wait),
    .step_limit        (step_limit),
    .acquire_limit     (acquire_limit),
    .settle_cycles     (settle_cycles),
    .lock_cycles       (lock_cycles),
    .lock_window       (lock_window),
    .loss_cycles       (loss_cycles),
    .loss_window       (loss_window),
    .gain_step         (gain_step),
    .gain_half         (gain_half),
    .gain_window       (gain_window),
    .gain_guard        (gain_guard),
    .seq_loop_write    (seq_loop_write),
    .seq_zero          (seq_zero),
    .seq_period        (seq_period),
    .seq_gain_write    (seq_gain_write),
    .seq_gain          (seq_gain),
    .sat_low           (sat_low),
    .sat_high          (sat_high),
    .k_busy            (k_busy),
    .rail_low          (rail_low),
    .rail_high         (rail_high),
    .comp_sync         (comp_meta[1]),
    .done_sync         (done_meta[1]),
    .locked            (locked),
    .cal_fail          (cal_fail),
    .dco_dead          (dco_dead),
    .fb_running        (running_sync),
    .gain_invalid      (gain_invalid),
    .pd_low_out        (pd_low),
    .k_gain            (k_gain),
    .fine_code         (fine_code),
    .count             (count),
    .error             (error),
    .state             (seq_state),
    .fail_cause        (fail_cause),
    .cal_band          (cal_band),
    .cal_bias          (cal_bias),
    .cal_res           (cal_res),
    .coarse_out        (coarse),
    .bias_out          (bias),
    .res_out           (res),
    .restarts          (restarts),
    .losses            (losses),
    .coarse_steps      (coarse_steps),
    .gain_sum          (gain_sum)
  );

  // ----------------------------------------------------------------------------
  // FB monitor
  // ----------------------------------------------------------------------------

  fb_monitor u_fb_monitor (
    .\ref         (\ref ),
    .fb           (fb),
    .ckr          (ckr),
    .rst_n        (rst_n),
    .fb_running   (fb_running),
    .running_sync (running_sync)
  );

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  sequencer #(
    .COUNT_W    (COUNT_W),
    .ERROR_W    (ERROR_W),
    .FINE_START (FINE_RESET)
  ) u_sequencer (
    .clk            (ckr),
    .rst_n          (rst_n),
    .manual         (manual),
    .restart        (restart),
    .loss_band      (loss_band),
    .gain_skip      (gain_skip),
    .startup_wait   (startup_wait),
    .reset_cycles   (reset_cycles),
    .amp_wait       (amp_wait),
    .amp_reads      (amp_reads),
    .low_wait       (low_wait),
    .restart_limit  (restart_limit),
    .check_interval (check_interval),
    .band_settle    (band_settle),
    .band_first     (band_first),
    .band_span      (band_span),
    .band_half      (band_half),
    .band_skip      (band_skip),
    .read_skip      (read_skip),
    .read_shift     (read_shift),
    .rail_wait      (rail_wait),
    .step_limit     (step_limit),
    .acquire_limit  (acquire_limit),
    .settle_cycles  (settle_cycles),
    .lock_cycles    (lock_cycles),
    .lock_window    (lock_window),
    .loss_cycles    (loss_cycles),
    .loss_window    (loss_window),
    .gain_step      (gain_step),
    .gain_half      (gain_half),
    .gain_window    (gain_window),
    .gain_guard     (gain_guard),
    .period         (period),
    .comp_sync      (comp_meta[1]),
    .fb_running     (running_sync),
    .k_busy         (k_busy),
    .rail_low       (rail_low),
    .rail_high      (rail_high),
    .sat_low        (sat_low),
    .sat_high       (sat_high),
    .count          (count),
    .error          (error),
    .fine_code      (fine_code),
    .coarse         (seq_coarse),
    .bias           (seq_bias),
    .res            (seq_res),
    .tdc_sel        (seq_tdc_sel),
    .div_restart    (seq_div_restart),
    .pd_rst         (seq_pd_rst),
    .pd_low         (seq_pd_low),
    .dither_en      (seq_dither_en),
    .dither_count   (seq_dither_count),
    .locked         (seq_locked),
    .cal_fail       (cal_fail),
    .dco_dead       (dco_dead),
    .fine_preset    (seq_fine),
    .loop_en        (seq_loop_en),
    .loop_write     (seq_loop_write),
    .zero_out       (seq_zero),
    .period_out     (seq_period),
    .gain_write     (seq_gain_write),
    .gain_out       (seq_gain),
    .state_code     (seq_state),
    .fail_cause     (fail_cause),
    .gain_invalid   (gain_invalid),
    .cal_band       (cal_band),
    .cal_bias       (cal_bias),
    .cal_res        (cal_res),
    .restarts       (restarts),
    .losses         (losses),
    .coarse_steps   (coarse_steps),
    .gain_sum       (gain_sum)
  );

  // ----------------------------------------------------------------------------
  // Mode
  // ----------------------------------------------------------------------------

  // In auto mode ckr_sel comes straight from the REF-clocked monitor, so it
  // can fall while CKR is stopped.
  assign coarse       = manual ? reg_coarse       : seq_coarse;
  assign bias         = manual ? reg_bias         : seq_bias;
  assign res          = manual ? reg_res          : seq_res;
  assign tdc_sel      = manual ? reg_tdc_sel      : seq_tdc_sel;
  assign ckr_sel      = manual ? reg_ckr_sel      : fb_running;
  assign div_restart  = manual ? reg_div_restart  : seq_div_restart;
  assign pd_rst       = manual ? reg_pd_rst       : seq_pd_rst;
  assign pd_low       = manual ? reg_pd_low       : seq_pd_low;
  assign tdc_clr      = manual ? reg_tdc_clr      : 1'b0;
  assign locked       = manual ? lock_flag        : seq_locked;
  assign dither_en    = manual ? reg_dither_en    : seq_dither_en;
  assign dither_count = manual ? reg_dither_count : seq_dither_count;
  assign loop_en      = manual ? reg_loop_en      : seq_loop_en;
  assign fine_preset  = manual ? reg_fine         : seq_fine;

  // ----------------------------------------------------------------------------
  // Phase error
  // ----------------------------------------------------------------------------

  tdc_decode #(
    .TDC_BITS (TDC_BITS),
    .COUNT_W  (COUNT_W),
    .ERROR_W  (ERROR_W)
  ) u_tdc_decode (
    .clk          (ckr),
    .rst_n        (rst_n),
    .tdc_word     (tdc_word),
    .tdc_sign     (tdc_sign),
    .zero         (zero),
    .period       (period),
    .dither_en    (dither_en),
    .dither_count (dither_count),
    .ones         (ones),
    .clamp_high   (clamp_high),
    .clamp_low    (clamp_low),
    .limit        (limit),
    .error        (error),
    .count        (count),
    .sat_low      (sat_low),
    .sat_high     (sat_high),
    .dither       (dither)
  );

  // ----------------------------------------------------------------------------
  // Loop filter
  // ----------------------------------------------------------------------------

  loop_filter #(
    .COUNT_W      (COUNT_W),
    .GAIN_RESET   (GAIN_RESET),
    .PERIOD_RESET (PERIOD_RESET),
    .ZERO_RESET   (ZERO_RESET),
    .FINE_RESET   (FINE_RESET)
  ) u_loop_filter (
    .clk               (ckr),
    .rst_n             (rst_n),
    .ones              (ones),
    .clamp_high        (clamp_high),
    .clamp_low         (clamp_low),
    .loop_en           (loop_en),
    .fine_preset       (fine_preset),
    .gain              (gain),
    .period            (period),
    .zero              (zero),
    .limit             (limit),
    .coefficient_write (coefficient_write),
    .alpha_shift       (alpha_shift),
    .rho_mult          (rho_mult),
    .rho_shift         (rho_shift),
    .fine_code         (fine_code),
    .fine_t            (fine_t),
    .fine_b            (fine_b),
    .k_gain            (k_gain),
    .k_busy            (k_busy),
    .rail_low          (rail_low),
    .rail_high         (rail_high)
  );

endmodule
