// ------------------------------------------------------------------------------
// logic_cosim.sv    d_cosim wrapper of osarq_logic with preset boot
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

// The Icarus shim of d_cosim handles at most 32 bits a port, so each flat
// vector is split into two ports. ngspice lists them MSB first, in order:
//   inputs   ckr tdc_done tdc_sign comp word[TDC_BITS-1:0]
//   outputs  coarse[5:0] fine_t[30:0] fine_b[4:0] bias[2:0] res[9:0]
//            tdc_sel[1:0] dither[1:0] tdc_clr div_restart pd_rst ckr_sel locked
module logic_cosim #(
  parameter int TDC_BITS = 40
) (
  input  logic [31:0]          in_hi,
  input  logic [TDC_BITS-29:0] in_lo,
  output logic [31:0]          out_hi,
  output logic [31:0]          out_lo
);

  // ----------------------------------------------------------------------------
  // Port vectors
  // ----------------------------------------------------------------------------

  logic                ckr, tdc_done, tdc_sign, comp;
  logic [TDC_BITS-1:0] tdc_word;

  assign {ckr, tdc_done, tdc_sign, comp, tdc_word} = {in_hi, in_lo};

  logic [5:0]  coarse;
  logic [30:0] fine_t;
  logic [4:0]  fine_b;
  logic [2:0]  bias;
  logic [9:0]  res;
  logic [1:0]  tdc_sel, dither;
  logic        tdc_clr, div_restart, pd_rst, ckr_sel, locked;
  logic        pd_low, cal_fail, dco_dead;

  assign {out_hi, out_lo} = {coarse, fine_t, fine_b, bias, res, tdc_sel, dither,
                             tdc_clr, div_restart, pd_rst, ckr_sel, locked};

  // ----------------------------------------------------------------------------
  // Logic
  // ----------------------------------------------------------------------------

  logic        rst_n;
  logic        boot_clk = 1'b0;
  logic        booting = 1'b1;
  logic        clk;
  logic        reg_we = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;

  // The boot clock drives the register port only until CKR takes over, and
  // the switch waits for both clocks to be low.
  assign clk = booting ? boot_clk : ckr;

  osarq_logic #(.TDC_BITS(TDC_BITS)) u_logic (
    .ckr (clk), .rst_n, .tdc_word, .tdc_sign, .tdc_done, .comp,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .coarse, .fine_t, .fine_b, .bias, .res, .tdc_sel, .dither,
    .tdc_clr, .div_restart, .pd_rst, .ckr_sel, .locked,
    .\ref (1'b0), .fb (1'b0), .pd_low, .cal_fail, .dco_dead
  );

  // ----------------------------------------------------------------------------
  // Boot sequence
  // ----------------------------------------------------------------------------

  localparam int BOOT_HALF = 1;   // ps

  task automatic boot_write(input logic [5:0] addr, input logic [15:0] data);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    #BOOT_HALF boot_clk = 1'b1;
    #BOOT_HALF boot_clk = 1'b0;
    reg_we    = 1'b0;
  endtask

  // Presets by plusarg, zero and period in steps with four fractional bits
  task automatic preset(input string name, input logic [5:0] addr);
    int value;
    if ($value$plusargs({name, "=%d"}, value))
      boot_write(addr, 16'(value));
  endtask

  // The decks run in manual mode, with every code from the registers
  localparam int MANUAL = 1 << 9;

  int   control_bits = MANUAL;
  int   loop_after = 0;
  int   flag, busy_cycles;
  logic ckr_early = 1'b0;

  always @(posedge ckr)
    if (booting)
      ckr_early = 1'b1;

  initial begin
    rst_n = 1'b0;
    #20 rst_n = 1'b1;

    preset("coarse", 6'h01);
    preset("fine",   6'h02);
    preset("bias",   6'h03);
    preset("res",    6'h04);
    preset("zero",   6'h05);
    preset("period", 6'h06);
    preset("gain",   6'h07);

    // Let the gain divider finish on the boot clock
    reg_addr = 6'h0A;
    busy_cycles = 0;
    do begin
      #BOOT_HALF boot_clk = 1'b1;
      #BOOT_HALF boot_clk = 1'b0;
      busy_cycles++;
    end while (reg_rdata[2] && busy_cycles < 64);
    if (reg_rdata[2])
      $display("logic_cosim: gain divider still busy after the boot");

    // Control last. With loop_after = N the loop is enabled by a register
    // write on CKR edge N instead, as the sequencer will enable it after its
    // readings: the word read at the first edges is the register's power-up
    // state and then a conversion whose FBR edge came long before REF.
    if ($value$plusargs("loop_en=%d", flag))
      control_bits |= (flag & 1);
    if (!$value$plusargs("loop_after=%d", loop_after))
      loop_after = 0;
    if ($value$plusargs("dither_en=%d", flag))
      control_bits |= (flag & 1) << 1;
    if ($value$plusargs("tdc_sel=%d", flag))
      control_bits |= (flag & 3) << 2;
    if ($value$plusargs("ckr_sel=%d", flag))
      control_bits |= (flag & 1) << 4;
    if ($value$plusargs("dither_count=%d", flag))
      control_bits |= (flag & 1) << 13;
    boot_write(6'h00, 16'(loop_after > 0 ? control_bits & ~1 : control_bits));
    reg_addr = 6'h00;

    // Class C at calibrated codes does not start from a small kick, so the
    // DCO starts at the reset codes and the calibrated ones follow later.
    if ($value$plusargs("calibrate_ps=%d", flag)) begin
      if (flag > $time)
        #(flag - $time);
      preset("bias_cal", 6'h03);
      preset("res_cal",  6'h04);
    end

    wait (!ckr);
    booting = 1'b0;

    if (ckr_early)
      $display("logic_cosim: CKR rose during the boot at %0t ps", $time);
    $display("logic_cosim: boot done at %0t ps, control %h", $time, control_bits);
  end

  // Delayed loop enable: written after edge N-1, so it takes effect at edge N
  // and the filter's first update uses the word read at edge N+1.
  initial begin
    wait (!booting);
    if (loop_after > 0 && (control_bits & 1)) begin
      repeat (loop_after) @(posedge ckr);
      #1;
      reg_we    = 1'b1;
      reg_addr  = 6'h00;
      reg_wdata = 16'(control_bits);
      @(posedge ckr);
      #1;
      reg_we    = 1'b0;
      $display("logic_cosim: loop enabled at %0t ps", $time);
    end
  end

  // ----------------------------------------------------------------------------
  // Cycle log for the loop bench
  // ----------------------------------------------------------------------------

  // Written to logic_cycles.txt in the run folder and flushed each cycle,
  // because the shim's standard output is not flushed when ngspice ends. The
  // name is fixed since ngspice reads a plusarg's text after '=' as an expression.
  int cycle_file = 0;
  int cycle_log;

  initial
    if ($value$plusargs("cycle_log=%d", cycle_log) && cycle_log != 0)
      cycle_file = $fopen("logic_cycles.txt", "w");

  always @(posedge ckr)
    if (cycle_file != 0 && !booting) begin
      $fdisplay(cycle_file, "cycle %0.3f ps count %0d fine %0d", $realtime,
                u_logic.count, u_logic.fine_code);
      $fflush(cycle_file);
    end

endmodule
