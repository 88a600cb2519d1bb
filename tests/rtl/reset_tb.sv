// ------------------------------------------------------------------------------
// reset_tb.sv    Unknown outputs of osarq_logic after reset
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

  localparam int TDC_BITS = 40;

  logic                ckr = 1'b0;
  logic                rst_n;
  logic [TDC_BITS-1:0] tdc_word = '0;
  logic                tdc_sign = 1'b0;
  logic                tdc_done = 1'b0;
  logic                comp = 1'b0;
  logic                reg_we = 1'b0;
  logic [5:0]          reg_addr = '0;
  logic [15:0]         reg_wdata = '0;
  logic                \ref = 1'b0;
  logic                fb = 1'b0;

  logic [15:0] reg_rdata;
  logic [5:0]  coarse;
  logic [30:0] fine_t;
  logic [4:0]  fine_b;
  logic [2:0]  bias;
  logic [9:0]  res;
  logic [1:0]  tdc_sel, dither;
  logic        tdc_clr, div_restart, pd_rst, ckr_sel, locked;
  logic        pd_low, cal_fail, dco_dead;

  osarq_logic #(.TDC_BITS(TDC_BITS)) dut (.*);

  always #4000 ckr = ~ckr;

  // REF and FB run as in lock, so the FB monitor's own flops are exercised
  always #4000 \ref = ~\ref ;
  always #4000 fb = ~fb;

  // ----------------------------------------------------------------------------
  // Unknown bit count
  // ----------------------------------------------------------------------------

  function automatic int unknown_bits(input logic [127:0] value, input int width);
    int n = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i]))
        n++;
    return n;
  endfunction

  function automatic int check_outputs(input string when);
    int total = 0;
    int n;

    n = unknown_bits(128'(reg_rdata), 16);   if (n) $display("%s reg_rdata   %0d unknown", when, n); total += n;
    n = unknown_bits(128'(coarse), 6);       if (n) $display("%s coarse      %0d unknown", when, n); total += n;
    n = unknown_bits(128'(fine_t), 31);      if (n) $display("%s fine_t      %0d unknown", when, n); total += n;
    n = unknown_bits(128'(fine_b), 5);       if (n) $display("%s fine_b      %0d unknown", when, n); total += n;
    n = unknown_bits(128'(bias), 3);         if (n) $display("%s bias        %0d unknown", when, n); total += n;
    n = unknown_bits(128'(res), 10);         if (n) $display("%s res         %0d unknown", when, n); total += n;
    n = unknown_bits(128'(tdc_sel), 2);      if (n) $display("%s tdc_sel     %0d unknown", when, n); total += n;
    n = unknown_bits(128'(dither), 2);       if (n) $display("%s dither      %0d unknown", when, n); total += n;
    n = unknown_bits(128'(tdc_clr), 1);      if (n) $display("%s tdc_clr     %0d unknown", when, n); total += n;
    n = unknown_bits(128'(div_restart), 1);  if (n) $display("%s div_restart %0d unknown", when, n); total += n;
    n = unknown_bits(128'(pd_rst), 1);       if (n) $display("%s pd_rst      %0d unknown", when, n); total += n;
    n = unknown_bits(128'(ckr_sel), 1);      if (n) $display("%s ckr_sel     %0d unknown", when, n); total += n;
    n = unknown_bits(128'(locked), 1);       if (n) $display("%s locked      %0d unknown", when, n); total += n;
    n = unknown_bits(128'(pd_low), 1);       if (n) $display("%s pd_low      %0d unknown", when, n); total += n;
    n = unknown_bits(128'(cal_fail), 1);     if (n) $display("%s cal_fail    %0d unknown", when, n); total += n;
    n = unknown_bits(128'(dco_dead), 1);     if (n) $display("%s dco_dead    %0d unknown", when, n); total += n;
    return total;
  endfunction

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  // Every readable address is visited after release, so an unknown register
  // shows up on reg_rdata as well.
  int unknowns = 0;
  int reads    = 0;

  initial begin
    #100 rst_n = 1'b0;
    #900;
    unknowns += check_outputs("in reset");

    #5000 rst_n = 1'b1;
    repeat (4) @(posedge ckr);
    #100;
    unknowns += check_outputs("after reset");

    for (int a = 0; a < 64; a++) begin
      reg_addr = 6'(a);
      #10;
      reads += unknown_bits(128'(reg_rdata), 16);
    end
    if (reads)
      $display("register reads %0d unknown bits", reads);
    unknowns += reads;

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
