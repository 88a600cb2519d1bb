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
  output logic                locked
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

  logic               loop_en, dither_en, lock_flag;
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
    .loop_en           (loop_en),
    .dither_en         (dither_en),
    .tdc_sel           (tdc_sel),
    .ckr_sel           (ckr_sel),
    .div_restart       (div_restart),
    .pd_rst            (pd_rst),
    .tdc_clr           (tdc_clr),
    .lock_flag         (lock_flag),
    .coarse            (coarse),
    .fine              (fine_preset),
    .bias              (bias),
    .res               (res),
    .zero              (zero),
    .period            (period),
    .gain              (gain),
    .alpha_shift       (alpha_shift),
    .rho_mult          (rho_mult),
    .rho_shift         (rho_shift),
    .coefficient_write (coefficient_write),
    .sat_low           (sat_low),
    .sat_high          (sat_high),
    .k_busy            (k_busy),
    .rail_low          (rail_low),
    .rail_high         (rail_high),
    .comp_sync         (comp_meta[1]),
    .done_sync         (done_meta[1]),
    .k_gain            (k_gain),
    .fine_code         (fine_code),
    .count             (count),
    .error             (error)
  );

  // ----------------------------------------------------------------------------
  // Sequencer, calibration and band search
  // ----------------------------------------------------------------------------

  // Until the sequencer exists, coarse, bias, res and the control outputs come
  // straight from the registers, and locked is the software lock flag.
  assign locked = lock_flag;

  // ----------------------------------------------------------------------------
  // Phase error
  // ----------------------------------------------------------------------------

  tdc_decode #(
    .TDC_BITS (TDC_BITS),
    .COUNT_W  (COUNT_W),
    .ERROR_W  (ERROR_W)
  ) u_tdc_decode (
    .clk        (ckr),
    .rst_n      (rst_n),
    .tdc_word   (tdc_word),
    .tdc_sign   (tdc_sign),
    .zero       (zero),
    .period     (period),
    .dither_en  (dither_en),
    .ones       (ones),
    .clamp_high (clamp_high),
    .clamp_low  (clamp_low),
    .limit      (limit),
    .error      (error),
    .count      (count),
    .sat_low    (sat_low),
    .sat_high   (sat_high),
    .dither     (dither)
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
