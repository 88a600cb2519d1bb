// ------------------------------------------------------------------------------
// logic_power_tb.sv    Loop logic held in lock for its switching activity
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module logic_power_tb;

  localparam real T_REF_PS = 8000.0;
  localparam int  SETTLE   = 160;
  localparam int  WINDOW   = 256;

  // ----------------------------------------------------------------------------
  // Presets and plant constants
  // ----------------------------------------------------------------------------

  integer coarse, fine, bias, res, zero, period, gain, seed;
  real    kdco_hz, step_ps, jitter_ps;

  initial begin
    if (!$value$plusargs("coarse=%d", coarse) || !$value$plusargs("fine=%d", fine) ||
        !$value$plusargs("bias=%d", bias) || !$value$plusargs("res=%d", res) ||
        !$value$plusargs("zero=%d", zero) || !$value$plusargs("period=%d", period) ||
        !$value$plusargs("gain=%d", gain) || !$value$plusargs("kdco_hz=%f", kdco_hz)) begin
      $display("logic_power_tb: missing plusarg");
      $finish;
    end
    if (!$value$plusargs("jitter_ps=%f", jitter_ps))
      jitter_ps = 1.0;
    seed = 1;
    step_ps = 1.0e12 / (4.0e9 * period / 16.0);
  end

  // ----------------------------------------------------------------------------
  // Logic
  // ----------------------------------------------------------------------------

  logic        ref_clk = 1'b0;
  logic        ckr, clk, rst_n;
  logic        boot_clk = 1'b0;
  logic        booting = 1'b1;
  logic [39:0] tdc_word;
  logic        tdc_sign = 1'b0;
  logic        tdc_done = 1'b0;
  logic        reg_we = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [5:0]  coarse_out;
  logic [30:0] fine_t;
  logic [4:0]  fine_b;
  logic [2:0]  bias_out;
  logic [9:0]  res_out;
  logic [1:0]  tdc_sel, dither;
  logic        tdc_clr, div_restart, pd_rst, ckr_sel, locked, pd_low, cal_fail, dco_dead;
  logic        ck0, ck90, fbr, fbr2;

  assign clk = booting ? boot_clk : ckr;

  osarq_logic u_logic (
    .ckr (clk), .rst_n, .tdc_word, .tdc_sign, .tdc_done, .comp (1'b1),
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .coarse (coarse_out), .fine_t, .fine_b, .bias (bias_out), .res (res_out),
    .tdc_sel, .dither, .tdc_clr, .div_restart, .pd_rst, .ckr_sel, .locked,
    .\ref (ref_clk), .fb (fbr), .pd_low, .cal_fail, .dco_dead
  );

  // ----------------------------------------------------------------------------
  // DCO, dividers and retimer
  // ----------------------------------------------------------------------------

  dco_behavioural u_dco (
    .ref_clk (ref_clk), .fine_t (fine_t), .fine_b (fine_b),
    .ck0 (ck0), .ck90 (ck90), .fbr (fbr), .fbr2 (fbr2), .ckr (ckr)
  );

  // ----------------------------------------------------------------------------
  // Reference with white jitter
  // ----------------------------------------------------------------------------

  // REF starts on an FBR edge of the DCO model (fbr_first_ps = 120000), so
  // the word starts at the zero and the loop starts in lock.
  real ref_edge_ps;
  real ref_nominal_ps = 200000.0;
  real fbr_edge_ps = 0.0;

  initial begin
    ref_edge_ps = ref_nominal_ps;
    #(ref_edge_ps);
    forever begin
      ref_clk = 1'b1;
      #(T_REF_PS / 2) ref_clk = 1'b0;
      ref_nominal_ps = ref_nominal_ps + T_REF_PS;
      ref_edge_ps = ref_nominal_ps + jitter_ps * $dist_normal(seed, 0, 1000) / 1000.0;
      #(ref_edge_ps - $realtime);
    end
  end

  always @(posedge fbr) fbr_edge_ps = $realtime;

  // ----------------------------------------------------------------------------
  // TDC: REF-to-FBR time in steps, plus the dither delay, read 2 ns after REF
  // ----------------------------------------------------------------------------

  integer count;
  real    offset;

  // The first words read must be the lock point, or the loop starts with a
  // clamped error and spends some hundred cycles pulling back in.
  initial #1 tdc_word = (40'd1 << $rtoi(zero / 16.0 + 0.5)) - 40'd1;

  always @(posedge ref_clk) begin
    #2000;
    offset = fbr_edge_ps - ref_edge_ps - dither * step_ps / 4.0;
    count = $rtoi($floor(zero / 16.0 + offset / step_ps + 0.5));
    if (count < 0)
      count = 0;
    if (count > 40)
      count = 40;
    tdc_word = (count == 40) ? {40{1'b1}} : (40'd1 << count) - 40'd1;
    tdc_sign = offset > 0.0;
    tdc_done = 1'b1;
    #1000 tdc_done = 1'b0;
  end

  // ----------------------------------------------------------------------------
  // Boot
  // ----------------------------------------------------------------------------

  task automatic boot_write(input logic [5:0] addr, input logic [15:0] data);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    #500 boot_clk = 1'b1;
    #500 boot_clk = 1'b0;
    reg_we    = 1'b0;
  endtask

  // manual, loop enabled, dither, CKR on the retimed reference
  localparam logic [15:0] CONTROL = (1 << 9) | (1 << 4) | (1 << 1) | 1;

  integer busy;

  initial begin
    rst_n = 1'b0;
    #2000 rst_n = 1'b1;
    #1000;
    boot_write(6'h01, 16'(coarse));
    boot_write(6'h02, 16'(fine));
    boot_write(6'h03, 16'(bias));
    boot_write(6'h04, 16'(res));
    boot_write(6'h05, 16'(zero));
    boot_write(6'h06, 16'(period));
    boot_write(6'h07, 16'(gain));
    reg_addr = 6'h0A;
    busy = 0;
    do begin
      #500 boot_clk = 1'b1;
      #500 boot_clk = 1'b0;
      busy++;
    end while (reg_rdata[2] && busy < 64);
    boot_write(6'h00, CONTROL & ~16'd1);

    // Outputs take the preset codes on the boot clock, before the DCO model
    // starts (fbr_first_ps = 120000), so its phase starts where REF will be
    repeat (4) begin
      #500 boot_clk = 1'b1;
      #500 boot_clk = 1'b0;
    end
    if ($realtime > 100000.0)
      $display("logic_power_tb: boot ran into the DCO start");
    wait (!ckr);
    booting = 1'b0;

    // Loop enabled by a write on the first CKR edge, as the sequencer does
    // after its readings, so the filter loads its integrator from the preset
    @(posedge ckr);
    #1;
    reg_we    = 1'b1;
    reg_addr  = 6'h00;
    reg_wdata = CONTROL;
    @(posedge ckr);
    #1;
    reg_we   = 1'b0;
    reg_addr = 6'h0C;
  end

  // ----------------------------------------------------------------------------
  // Activity window
  // ----------------------------------------------------------------------------

  integer cycles = 0;
  integer count_low = 40, count_high = 0, fine_low = 1023, fine_high = 0;
  integer fine_code;

  always @* begin
    fine_code = fine_b;
    for (int k = 0; k < 31; k++)
      fine_code = fine_code + 32 * fine_t[k];
  end

  always @(posedge ckr) if (!booting) begin
    cycles++;
    if (cycles == SETTLE) begin
      $dumpfile("logic_power.vcd");
      $dumpvars(0, u_logic);
    end
    if (cycles > SETTLE) begin
      if (count < count_low) count_low = count;
      if (count > count_high) count_high = count;
      if (fine_code < fine_low) fine_low = fine_code;
      if (fine_code > fine_high) fine_high = fine_code;
    end
    if (cycles == SETTLE + WINDOW) begin
      $dumpflush;
      $display("window_cycles = %0d", WINDOW);
      $display("window_count_low = %0d", count_low);
      $display("window_count_high = %0d", count_high);
      $display("window_fine_low = %0d", fine_low);
      $display("window_fine_high = %0d", fine_high);
      $display("zero_steps = %0.3f", zero / 16.0);
      $finish;
    end
  end

endmodule
