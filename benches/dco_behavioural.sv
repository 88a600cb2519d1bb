// ------------------------------------------------------------------------------
// dco_behavioural.sv    Behavioural DCO, dividers and retimer for the settling run
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module dco_behavioural (
  input  wire        ref_clk,
  input  wire [30:0] fine_t,
  input  wire [4:0]  fine_b,
  output reg         ck0,
  output reg         ck90,
  output reg         fbr,
  output reg         fbr2,
  output reg         ckr
);

  // ----------------------------------------------------------------------------
  // Fit to the corner's open-loop DCO runs
  // ----------------------------------------------------------------------------

  real    f_preset_hz;      // frequency at fine_preset
  real    kdco_hz;          // fine gain, Hz per LSB
  integer fine_preset;
  real    fbr_first_ps;     // first FBR rising edge
  real    clock_to_q_ps;    // TSPC flop delay

  integer fine_code;
  integer k;

  always @* begin
    fine_code = fine_b;
    for (k = 0; k < 31; k = k + 1)
      fine_code = fine_code + 32 * fine_t[k];
  end

  // ----------------------------------------------------------------------------
  // Oscillator
  // ----------------------------------------------------------------------------

  // Each half period is scheduled from the absolute time of the last edge, so
  // rounding to the time precision never accumulates.
  reg  dco;
  real edge_ps;
  real frequency_hz;

  initial begin
    if (!$value$plusargs("f_preset_hz=%f", f_preset_hz) ||
        !$value$plusargs("kdco_hz=%f", kdco_hz) ||
        !$value$plusargs("fine_preset=%d", fine_preset) ||
        !$value$plusargs("fbr_first_ps=%f", fbr_first_ps) ||
        !$value$plusargs("clock_to_q_ps=%f", clock_to_q_ps)) begin
      $display("dco_behavioural: missing plusarg");
      $finish;
    end
    dco = 1'b0;

    // first DCO rising edge two DCO periods and a flop delay before FBR
    edge_ps = fbr_first_ps - clock_to_q_ps - 2.0e12 / f_preset_hz;
    #(edge_ps);
    forever begin
      dco = ~dco;
      frequency_hz = f_preset_hz + kdco_hz * (fine_code - fine_preset);
      edge_ps = edge_ps + 0.5e12 / frequency_hz;
      #(edge_ps - $realtime);
    end
  end

  // ----------------------------------------------------------------------------
  // Quadrature divide-by-2 and TSPC divide-by-16
  // ----------------------------------------------------------------------------

  reg [3:0] count;
  reg       fb;
  reg       ck270;
  reg       ref_sampled;

  initial begin
    ck0 = 1'b0;
    ck90 = 1'b0;
    ck270 = 1'b1;
    count = 4'd7;
    fb = 1'b0;
    fbr = 1'b0;
    fbr2 = 1'b0;
    ckr = 1'b0;
    ref_sampled = 1'b0;
  end

  always @(posedge dco) ck0 <= ~ck0;
  always @(negedge dco) begin
    ck90 <= ck0;
    ck270 <= ~ck0;
  end

  always @(posedge ck0) begin
    count <= count + 4'd1;
    fb <= (count + 4'd1) >= 4'd8;
  end

  // ----------------------------------------------------------------------------
  // Retimer
  // ----------------------------------------------------------------------------

  always @(posedge ck0) fbr <= #(clock_to_q_ps) fb;
  always @(negedge ck0) fbr2 <= #(clock_to_q_ps) fbr;

  always @(posedge ck270) begin
    ref_sampled <= #(clock_to_q_ps) ref_clk;
    ckr <= #(clock_to_q_ps) ref_sampled;
  end

endmodule
