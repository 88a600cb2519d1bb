// ------------------------------------------------------------------------------
// amp_cal_tb.sv    Codes of amp_cal around a swing model
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module amp_cal_tb;

  logic       clk = 1'b0, rst_n = 1'b0, clear = 1'b0, start = 1'b0, comp = 1'b0;
  logic       stopped = 1'b0;
  logic [2:0] bias;
  logic [9:0] res;
  logic       pd_rst, pd_low, busy, done, fail_bias, fail_rail, dead, alive;
  int         target_mv, stop_mv, clear_at, swing_mv, cycle;

  amp_cal u_dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .clear        (clear),
    .start        (start),
    .check        (1'b0),
    .comp_sync    (comp),
    .reset_cycles (8'd6),
    .amp_wait     (8'd4),
    .amp_reads    (4'd3),
    .low_wait     (8'd8),
    .bias         (bias),
    .res          (res),
    .pd_rst       (pd_rst),
    .pd_low       (pd_low),
    .busy         (busy),
    .done         (done),
    .fail_bias    (fail_bias),
    .fail_rail    (fail_rail),
    .dead         (dead),
    .alive        (alive)
  );

  initial begin
    if (!$value$plusargs("target_mv=%d", target_mv))
      target_mv = 720;
    if (!$value$plusargs("stop_mv=%d", stop_mv))
      stop_mv = 0;
    if (!$value$plusargs("clear_at=%d", clear_at))
      clear_at = -1;
  end

  // Swing model
  // 40 mV a bias step and 0.3 mV a resistor step; a code under stop_mv stops
  // the tank, and only the start codes restart it.
  always @* swing_mv = stopped ? 0 : 420 + 40 * bias + (res * 3) / 10;

  always @(posedge clk) begin
    if (bias == 3'd7 && res == 10'd1023)
      stopped <= 1'b0;
    else if (420 + 40 * bias + (res * 3) / 10 < stop_mv)
      stopped <= 1'b1;
    comp <= pd_low ? swing_mv > target_mv * 45 / 100 : !pd_rst && swing_mv > target_mv;
  end

  always #4000 clk = !clk;

  // Sequence
  initial begin
    cycle = 0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait (done || dead || (clear_at >= 0 && cycle > clear_at + 2));
    repeat (3) @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    repeat (2) @(negedge clk);
    $finish;
  end

  // Outputs, one line a cycle, sampled between edges, and the clear pulse
  always @(negedge clk) begin
    $display("cycle %0d reset %0d start %0d clear %0d bias %0d res %0d pd_rst %0d busy %0d done %0d fail %0d dead %0d",
             cycle, !rst_n, start, clear, bias, res, pd_rst, busy, done, fail_bias, dead);
    if (cycle == clear_at)
      clear = 1'b1;
    else if (cycle == clear_at + 1)
      clear = 1'b0;
    cycle = cycle + 1;
  end

  initial begin
    #20000000;
    $display("timeout");
    $finish;
  end

endmodule
