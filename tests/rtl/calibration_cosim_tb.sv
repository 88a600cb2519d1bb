// ------------------------------------------------------------------------------
// calibration_cosim_tb.sv    Calibration wrapper around a swing model
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module calibration_cosim_tb;

  logic        ckr = 1'b0, comp = 1'b0;
  logic [22:0] out_bus;
  logic [5:0]  coarse;
  logic [2:0]  bias;
  logic [9:0]  res;
  logic        pd_rst, pd_low, finished, failed;
  int          swing_mv, target_mv, threshold_mv, stop_mv, restarts;
  logic        stopped = 1'b0;

  calibration_cosim u_dut (.in_bus({ckr, comp}), .out_bus(out_bus));

  assign {coarse, bias, res, pd_rst, pd_low, finished, failed} = out_bus;

  // Swing model: 40 mV a bias step, 0.3 mV a resistor step, 20 mV more at band 32
  initial begin
    if (!$value$plusargs("target_mv=%d", target_mv))
      target_mv = 720;
    if (!$value$plusargs("stop_mv=%d", stop_mv))
      stop_mv = 0;
    restarts = 0;
  end

  // A code that would swing under stop_mv stops the tank, and only the start
  // codes restart it
  always @* begin
    swing_mv     = stopped ? 0 : 420 + 40 * bias + (res * 3) / 10 + (coarse == 6'd32 ? 20 : 0);
    threshold_mv = pd_low ? target_mv * 45 / 100 : target_mv;
  end

  always @(posedge ckr) begin
    if (bias == 3'd7 && res == 10'd1023) begin
      if (stopped)
        restarts <= restarts + 1;
      stopped <= 1'b0;
    end else if (420 + 40 * bias + (res * 3) / 10 < stop_mv) begin
      stopped <= 1'b1;
    end
  end

  // The comparator decides on the rising clock edge
  always @(posedge ckr)
    comp <= !pd_rst && swing_mv > threshold_mv;

  always #4000 ckr = !ckr;

  initial begin
    wait (finished);
    #20000;
    $display("result coarse %0d bias %0d res %0d failed %0d restarts %0d", coarse, bias, res, failed, restarts);
    $finish;
  end

  initial begin
    #40000000;
    $display("result timeout");
    $finish;
  end

endmodule
