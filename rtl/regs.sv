// ------------------------------------------------------------------------------
// regs.sv    Control, code, sequence and status registers
// ------------------------------------------------------------------------------

module regs #(
  parameter int COUNT_W         = 6,
  parameter int COARSE_RESET    = 32,
  parameter int FINE_RESET      = 512,
  parameter int BIAS_RESET      = 7,
  parameter int RES_RESET       = 1023,
  parameter int ZERO_RESET      = 320,
  parameter int PERIOD_RESET    = 500,
  parameter int GAIN_RESET      = 5000,
  parameter int ALPHA_RESET     = 4,
  parameter int RHO_MULT_RESET  = 3,
  parameter int RHO_SHIFT_RESET = 13
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               reg_we,
  input  logic [5:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,

  // Control
  output logic               loop_en,
  output logic               dither_en,
  output logic               dither_count,
  output logic [1:0]         tdc_sel,
  output logic               ckr_sel,
  output logic               div_restart,
  output logic               pd_rst,
  output logic               tdc_clr,
  output logic               lock_flag,
  output logic               manual,
  output logic               pd_low,
  output logic               loss_band,
  output logic               gain_skip,
  output logic               restart,

  // Codes and loop
  output logic [5:0]         coarse,
  output logic [9:0]         fine,
  output logic [2:0]         bias,
  output logic [9:0]         res,
  output logic [9:0]         zero,
  output logic [15:0]        period,
  output logic [15:0]        gain,
  output logic [3:0]         alpha_shift,
  output logic [3:0]         rho_mult,
  output logic [4:0]         rho_shift,
  output logic               coefficient_write,

  // Sequence
  output logic [15:0]        startup_wait,
  output logic [7:0]         reset_cycles,
  output logic [7:0]         amp_wait,
  output logic [3:0]         amp_reads,
  output logic [7:0]         low_wait,
  output logic [3:0]         restart_limit,
  output logic [15:0]        check_interval,
  output logic [7:0]         band_settle,
  output logic [7:0]         band_first,
  output logic [9:0]         band_span,
  output logic [9:0]         band_half,
  output logic [7:0]         band_skip,
  output logic [7:0]         read_skip,
  output logic [2:0]         read_shift,
  output logic [7:0]         rail_wait,
  output logic [2:0]         step_limit,
  output logic [15:0]        acquire_limit,
  output logic [7:0]         settle_cycles,
  output logic [7:0]         lock_cycles,
  output logic [10:0]        lock_window,
  output logic [7:0]         loss_cycles,
  output logic [10:0]        loss_window,
  output logic [7:0]         gain_step,
  output logic [7:0]         gain_half,
  output logic [5:0]         gain_window,
  output logic [5:0]         gain_guard,

  // Sequencer results
  input  logic               seq_loop_write,
  input  logic [9:0]         seq_zero,
  input  logic [15:0]        seq_period,
  input  logic               seq_gain_write,
  input  logic [15:0]        seq_gain,

  // Status
  input  logic               sat_low,
  input  logic               sat_high,
  input  logic               k_busy,
  input  logic               rail_low,
  input  logic               rail_high,
  input  logic               comp_sync,
  input  logic               done_sync,
  input  logic               locked,
  input  logic               cal_fail,
  input  logic               dco_dead,
  input  logic               fb_running,
  input  logic               gain_invalid,
  input  logic               pd_low_out,
  input  logic [17:0]        k_gain,
  input  logic [9:0]         fine_code,
  input  logic [COUNT_W-1:0] count,
  input  logic [10:0]        error,
  input  logic [3:0]         state,
  input  logic [2:0]         fail_cause,
  input  logic [5:0]         cal_band,
  input  logic [2:0]         cal_bias,
  input  logic [9:0]         cal_res,
  input  logic [5:0]         coarse_out,
  input  logic [2:0]         bias_out,
  input  logic [9:0]         res_out,
  input  logic [3:0]         restarts,
  input  logic [7:0]         losses,
  input  logic [2:0]         coarse_steps,
  input  logic [15:0]        gain_sum
);

  // ----------------------------------------------------------------------------
  // Address map
  // ----------------------------------------------------------------------------

  localparam logic [5:0] ADDR_CONTROL        = 6'h00;
  localparam logic [5:0] ADDR_COARSE         = 6'h01;
  localparam logic [5:0] ADDR_FINE           = 6'h02;
  localparam logic [5:0] ADDR_BIAS           = 6'h03;
  localparam logic [5:0] ADDR_RES            = 6'h04;
  localparam logic [5:0] ADDR_ZERO           = 6'h05;
  localparam logic [5:0] ADDR_PERIOD         = 6'h06;
  localparam logic [5:0] ADDR_GAIN           = 6'h07;
  localparam logic [5:0] ADDR_ALPHA          = 6'h08;
  localparam logic [5:0] ADDR_RHO            = 6'h09;
  localparam logic [5:0] ADDR_STATUS         = 6'h0A;
  localparam logic [5:0] ADDR_K              = 6'h0B;
  localparam logic [5:0] ADDR_CODE           = 6'h0C;
  localparam logic [5:0] ADDR_COUNT          = 6'h0D;
  localparam logic [5:0] ADDR_ERROR          = 6'h0E;
  localparam logic [5:0] ADDR_SEQUENCE       = 6'h0F;
  localparam logic [5:0] ADDR_CAL_BAND       = 6'h10;
  localparam logic [5:0] ADDR_CAL_BIAS       = 6'h11;
  localparam logic [5:0] ADDR_CAL_RES        = 6'h12;
  localparam logic [5:0] ADDR_COARSE_OUT     = 6'h13;
  localparam logic [5:0] ADDR_BIAS_OUT       = 6'h14;
  localparam logic [5:0] ADDR_RES_OUT        = 6'h15;
  localparam logic [5:0] ADDR_RESTARTS       = 6'h16;
  localparam logic [5:0] ADDR_LOSSES         = 6'h17;
  localparam logic [5:0] ADDR_COARSE_STEPS   = 6'h18;
  localparam logic [5:0] ADDR_GAIN_SUM       = 6'h19;

  localparam logic [5:0] ADDR_STARTUP_WAIT   = 6'h20;
  localparam logic [5:0] ADDR_RESET_CYCLES   = 6'h21;
  localparam logic [5:0] ADDR_AMP_WAIT       = 6'h22;
  localparam logic [5:0] ADDR_AMP_READS      = 6'h23;
  localparam logic [5:0] ADDR_LOW_WAIT       = 6'h24;
  localparam logic [5:0] ADDR_RESTART_LIMIT  = 6'h25;
  localparam logic [5:0] ADDR_CHECK_INTERVAL = 6'h26;
  localparam logic [5:0] ADDR_BAND_SETTLE    = 6'h27;
  localparam logic [5:0] ADDR_BAND_FIRST     = 6'h28;
  localparam logic [5:0] ADDR_BAND_SPAN      = 6'h29;
  localparam logic [5:0] ADDR_BAND_HALF      = 6'h2A;
  localparam logic [5:0] ADDR_READ_SKIP      = 6'h2B;
  localparam logic [5:0] ADDR_READ_SHIFT     = 6'h2C;
  localparam logic [5:0] ADDR_RAIL_WAIT      = 6'h2D;
  localparam logic [5:0] ADDR_STEP_LIMIT     = 6'h2E;
  localparam logic [5:0] ADDR_ACQUIRE_LIMIT  = 6'h2F;
  localparam logic [5:0] ADDR_SETTLE_CYCLES  = 6'h30;
  localparam logic [5:0] ADDR_LOCK_CYCLES    = 6'h31;
  localparam logic [5:0] ADDR_LOCK_WINDOW    = 6'h32;
  localparam logic [5:0] ADDR_LOSS_CYCLES    = 6'h33;
  localparam logic [5:0] ADDR_LOSS_WINDOW    = 6'h34;
  localparam logic [5:0] ADDR_GAIN_STEP      = 6'h35;
  localparam logic [5:0] ADDR_GAIN_HALF      = 6'h36;
  localparam logic [5:0] ADDR_GAIN_WINDOW    = 6'h37;
  localparam logic [5:0] ADDR_GAIN_GUARD     = 6'h38;
  localparam logic [5:0] ADDR_BAND_SKIP      = 6'h39;

  // ----------------------------------------------------------------------------
  // Sequence reset values
  // ----------------------------------------------------------------------------

  // The comparator decides on a CKR edge and the sequencer takes that decision
  // three edges later, through the synchroniser. Before lock one CKR cycle in
  // about sixteen is 7.5 ns. At these values, in the worst case, pd_rst falls
  // 55.5 ns after a trial's code change (40 ns for the DCO to settle), the
  // first read sees the detector 47.5 ns after pd_rst falls (37 ns to settle)
  // and a running check reads 63.5 ns after pd_low rises (60 ns of bleed).
  // The start-up wait covers the FB monitor's 16 reference cycles.
  localparam logic [15:0] STARTUP_WAIT_RESET   = 16'd32;
  localparam logic [7:0]  RESET_CYCLES_RESET   = 8'd7;
  localparam logic [7:0]  AMP_WAIT_RESET       = 8'd9;
  localparam logic [3:0]  AMP_READS_RESET      = 4'd3;
  localparam logic [7:0]  LOW_WAIT_RESET       = 8'd11;
  localparam logic [3:0]  RESTART_LIMIT_RESET  = 4'd3;
  localparam logic [15:0] CHECK_INTERVAL_RESET = 16'd256;
  localparam logic [7:0]  BAND_SETTLE_RESET    = 8'd2;
  localparam logic [7:0]  BAND_FIRST_RESET     = 8'd6;
  localparam logic [9:0]  BAND_SPAN_RESET      = 10'd64;
  localparam logic [9:0]  BAND_HALF_RESET      = 10'd187;
  localparam logic [7:0]  BAND_SKIP_RESET      = 8'd10;
  localparam logic [7:0]  READ_SKIP_RESET      = 8'd4;
  localparam logic [2:0]  READ_SHIFT_RESET     = 3'd6;
  localparam logic [7:0]  RAIL_WAIT_RESET      = 8'd16;
  localparam logic [2:0]  STEP_LIMIT_RESET     = 3'd4;
  localparam logic [15:0] ACQUIRE_LIMIT_RESET  = 16'd2048;
  localparam logic [7:0]  SETTLE_CYCLES_RESET  = 8'd32;
  localparam logic [7:0]  LOCK_CYCLES_RESET    = 8'd64;
  localparam logic [10:0] LOCK_WINDOW_RESET    = 11'd32;
  localparam logic [7:0]  LOSS_CYCLES_RESET    = 8'd16;
  localparam logic [10:0] LOSS_WINDOW_RESET    = 11'd128;
  localparam logic [7:0]  GAIN_STEP_RESET      = 8'd24;
  localparam logic [7:0]  GAIN_HALF_RESET      = 8'd128;
  localparam logic [5:0]  GAIN_WINDOW_RESET    = 6'd40;
  localparam logic [5:0]  GAIN_GUARD_RESET     = 6'd6;

  // ----------------------------------------------------------------------------
  // Control
  // ----------------------------------------------------------------------------

  logic [13:0] control;

  assign loop_en      = control[0];
  assign dither_en    = control[1];
  assign tdc_sel      = control[3:2];
  assign ckr_sel      = control[4];
  assign div_restart  = control[5];
  assign pd_rst       = control[6];
  assign tdc_clr      = control[7];
  assign lock_flag    = control[8];
  assign manual       = control[9];
  assign pd_low       = control[10];
  assign loss_band    = control[11];
  assign gain_skip    = control[12];
  assign dither_count = control[13];

  logic write_control;

  assign write_control = reg_we && (reg_addr == ADDR_CONTROL);

  // ----------------------------------------------------------------------------
  // Write port
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control           <= '0;
      restart           <= 1'b0;
      coarse            <= 6'(COARSE_RESET);
      fine              <= 10'(FINE_RESET);
      bias              <= 3'(BIAS_RESET);
      res               <= 10'(RES_RESET);
      zero              <= 10'(ZERO_RESET);
      period            <= 16'(PERIOD_RESET);
      gain              <= 16'(GAIN_RESET);
      alpha_shift       <= 4'(ALPHA_RESET);
      rho_mult          <= 4'(RHO_MULT_RESET);
      rho_shift         <= 5'(RHO_SHIFT_RESET);
      coefficient_write <= 1'b0;
      startup_wait      <= STARTUP_WAIT_RESET;
      reset_cycles      <= RESET_CYCLES_RESET;
      amp_wait          <= AMP_WAIT_RESET;
      amp_reads         <= AMP_READS_RESET;
      low_wait          <= LOW_WAIT_RESET;
      restart_limit     <= RESTART_LIMIT_RESET;
      check_interval    <= CHECK_INTERVAL_RESET;
      band_settle       <= BAND_SETTLE_RESET;
      band_first        <= BAND_FIRST_RESET;
      band_span         <= BAND_SPAN_RESET;
      band_half         <= BAND_HALF_RESET;
      band_skip         <= BAND_SKIP_RESET;
      read_skip         <= READ_SKIP_RESET;
      read_shift        <= READ_SHIFT_RESET;
      rail_wait         <= RAIL_WAIT_RESET;
      step_limit        <= STEP_LIMIT_RESET;
      acquire_limit     <= ACQUIRE_LIMIT_RESET;
      settle_cycles     <= SETTLE_CYCLES_RESET;
      lock_cycles       <= LOCK_CYCLES_RESET;
      lock_window       <= LOCK_WINDOW_RESET;
      loss_cycles       <= LOSS_CYCLES_RESET;
      loss_window       <= LOSS_WINDOW_RESET;
      gain_step         <= GAIN_STEP_RESET;
      gain_half         <= GAIN_HALF_RESET;
      gain_window       <= GAIN_WINDOW_RESET;
      gain_guard        <= GAIN_GUARD_RESET;
    end else begin
      restart           <= write_control && reg_wdata[15];
      coefficient_write <= seq_loop_write || seq_gain_write
                        || (reg_we && (reg_addr == ADDR_PERIOD || reg_addr == ADDR_GAIN
                                       || reg_addr == ADDR_ZERO));

      // Sequencer results, overwritten by a port write in the same cycle
      if (seq_loop_write) begin
        zero   <= seq_zero;
        period <= seq_period;
      end
      if (seq_gain_write)
        gain <= seq_gain;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL:        control        <= reg_wdata[13:0];
          ADDR_COARSE:         coarse         <= reg_wdata[5:0];
          ADDR_FINE:           fine           <= reg_wdata[9:0];
          ADDR_BIAS:           bias           <= reg_wdata[2:0];
          ADDR_RES:            res            <= reg_wdata[9:0];
          ADDR_ZERO:           zero           <= reg_wdata[9:0];
          ADDR_PERIOD:         period         <= reg_wdata;
          ADDR_GAIN:           gain           <= reg_wdata;
          ADDR_ALPHA:          alpha_shift    <= reg_wdata[3:0];
          ADDR_RHO: begin
            rho_mult  <= reg_wdata[3:0];
            rho_shift <= reg_wdata[12:8];
          end
          ADDR_STARTUP_WAIT:   startup_wait   <= reg_wdata;
          ADDR_RESET_CYCLES:   reset_cycles   <= reg_wdata[7:0];
          ADDR_AMP_WAIT:       amp_wait       <= reg_wdata[7:0];
          ADDR_AMP_READS:      amp_reads      <= reg_wdata[3:0];
          ADDR_LOW_WAIT:       low_wait       <= reg_wdata[7:0];
          ADDR_RESTART_LIMIT:  restart_limit  <= reg_wdata[3:0];
          ADDR_CHECK_INTERVAL: check_interval <= reg_wdata;
          ADDR_BAND_SETTLE:    band_settle    <= reg_wdata[7:0];
          ADDR_BAND_FIRST:     band_first     <= reg_wdata[7:0];
          ADDR_BAND_SPAN:      band_span      <= reg_wdata[9:0];
          ADDR_BAND_HALF:      band_half      <= reg_wdata[9:0];
          ADDR_BAND_SKIP:      band_skip      <= reg_wdata[7:0];
          ADDR_READ_SKIP:      read_skip      <= reg_wdata[7:0];
          ADDR_READ_SHIFT:     read_shift     <= reg_wdata[2:0];
          ADDR_RAIL_WAIT:      rail_wait      <= reg_wdata[7:0];
          ADDR_STEP_LIMIT:     step_limit     <= reg_wdata[2:0];
          ADDR_ACQUIRE_LIMIT:  acquire_limit  <= reg_wdata;
          ADDR_SETTLE_CYCLES:  settle_cycles  <= reg_wdata[7:0];
          ADDR_LOCK_CYCLES:    lock_cycles    <= reg_wdata[7:0];
          ADDR_LOCK_WINDOW:    lock_window    <= reg_wdata[10:0];
          ADDR_LOSS_CYCLES:    loss_cycles    <= reg_wdata[7:0];
          ADDR_LOSS_WINDOW:    loss_window    <= reg_wdata[10:0];
          ADDR_GAIN_STEP:      gain_step      <= reg_wdata[7:0];
          ADDR_GAIN_HALF:      gain_half      <= reg_wdata[7:0];
          ADDR_GAIN_WINDOW:    gain_window    <= reg_wdata[5:0];
          ADDR_GAIN_GUARD:     gain_guard     <= reg_wdata[5:0];
          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Read port
  // ----------------------------------------------------------------------------

  logic [15:0] status;

  assign status = {3'b0, pd_low_out, gain_invalid, fb_running, dco_dead, cal_fail,
                   locked, done_sync, comp_sync, rail_high, rail_low,
                   k_busy, sat_high, sat_low};

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:        reg_rdata = {2'b0, control};
      ADDR_COARSE:         reg_rdata = {10'b0, coarse};
      ADDR_FINE:           reg_rdata = {6'b0, fine};
      ADDR_BIAS:           reg_rdata = {13'b0, bias};
      ADDR_RES:            reg_rdata = {6'b0, res};
      ADDR_ZERO:           reg_rdata = {6'b0, zero};
      ADDR_PERIOD:         reg_rdata = period;
      ADDR_GAIN:           reg_rdata = gain;
      ADDR_ALPHA:          reg_rdata = {12'b0, alpha_shift};
      ADDR_RHO:            reg_rdata = {3'b0, rho_shift, 4'b0, rho_mult};
      ADDR_STATUS:         reg_rdata = status;
      ADDR_K:              reg_rdata = 16'(k_gain[17:4]);
      ADDR_CODE:           reg_rdata = {6'b0, fine_code};
      ADDR_COUNT:          reg_rdata = 16'(count);
      ADDR_ERROR:          reg_rdata = {{5{error[10]}}, error};
      ADDR_SEQUENCE:       reg_rdata = {9'b0, fail_cause, state};
      ADDR_CAL_BAND:       reg_rdata = {10'b0, cal_band};
      ADDR_CAL_BIAS:       reg_rdata = {13'b0, cal_bias};
      ADDR_CAL_RES:        reg_rdata = {6'b0, cal_res};
      ADDR_COARSE_OUT:     reg_rdata = {10'b0, coarse_out};
      ADDR_BIAS_OUT:       reg_rdata = {13'b0, bias_out};
      ADDR_RES_OUT:        reg_rdata = {6'b0, res_out};
      ADDR_RESTARTS:       reg_rdata = {12'b0, restarts};
      ADDR_LOSSES:         reg_rdata = {8'b0, losses};
      ADDR_COARSE_STEPS:   reg_rdata = {13'b0, coarse_steps};
      ADDR_GAIN_SUM:       reg_rdata = gain_sum;
      ADDR_STARTUP_WAIT:   reg_rdata = startup_wait;
      ADDR_RESET_CYCLES:   reg_rdata = {8'b0, reset_cycles};
      ADDR_AMP_WAIT:       reg_rdata = {8'b0, amp_wait};
      ADDR_AMP_READS:      reg_rdata = {12'b0, amp_reads};
      ADDR_LOW_WAIT:       reg_rdata = {8'b0, low_wait};
      ADDR_RESTART_LIMIT:  reg_rdata = {12'b0, restart_limit};
      ADDR_CHECK_INTERVAL: reg_rdata = check_interval;
      ADDR_BAND_SETTLE:    reg_rdata = {8'b0, band_settle};
      ADDR_BAND_FIRST:     reg_rdata = {8'b0, band_first};
      ADDR_BAND_SPAN:      reg_rdata = {6'b0, band_span};
      ADDR_BAND_HALF:      reg_rdata = {6'b0, band_half};
      ADDR_READ_SKIP:      reg_rdata = {8'b0, read_skip};
      ADDR_READ_SHIFT:     reg_rdata = {13'b0, read_shift};
      ADDR_RAIL_WAIT:      reg_rdata = {8'b0, rail_wait};
      ADDR_STEP_LIMIT:     reg_rdata = {13'b0, step_limit};
      ADDR_ACQUIRE_LIMIT:  reg_rdata = acquire_limit;
      ADDR_SETTLE_CYCLES:  reg_rdata = {8'b0, settle_cycles};
      ADDR_LOCK_CYCLES:    reg_rdata = {8'b0, lock_cycles};
      ADDR_LOCK_WINDOW:    reg_rdata = {5'b0, lock_window};
      ADDR_LOSS_CYCLES:    reg_rdata = {8'b0, loss_cycles};
      ADDR_LOSS_WINDOW:    reg_rdata = {5'b0, loss_window};
      ADDR_GAIN_STEP:      reg_rdata = {8'b0, gain_step};
      ADDR_GAIN_HALF:      reg_rdata = {8'b0, gain_half};
      ADDR_GAIN_WINDOW:    reg_rdata = {10'b0, gain_window};
      ADDR_GAIN_GUARD:     reg_rdata = {10'b0, gain_guard};
      ADDR_BAND_SKIP:      reg_rdata = {8'b0, band_skip};
      default:             reg_rdata = 16'h0000;
    endcase
  end

endmodule
