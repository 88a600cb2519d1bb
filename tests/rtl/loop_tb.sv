// ------------------------------------------------------------------------------
// loop_tb.sv    Self-checking bench of tdc_decode and loop_filter
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module loop_tb;

  // ----------------------------------------------------------------------------
  // Model constants
  // ----------------------------------------------------------------------------

  localparam int  TDC_BITS  = 40;
  localparam int  ERROR_W   = 11;
  localparam real T_REF     = 8000.0;     // ps
  localparam real CKR_DELAY = 500.0;      // ps, CKR after REF
  localparam real STEP      = 8.0;        // ps, TDC step
  localparam real OFFSET    = 160.0;      // ps, matched delay, mid-span
  localparam real K_DCO     = 25.0e3;     // Hz per fine LSB
  localparam int  DIVIDE    = 32;
  localparam real LOCK_FINE = 472.4;      // fine code of exactly 4.000 GHz
  localparam int  LOCK_CODE = 472;        // preset, the nearest code

  // 4.000 GHz falls between two codes, so that the locked loop must move
  localparam real F_CENTER  = 4.0e9 + K_DCO * (512 - LOCK_FINE);

  // ----------------------------------------------------------------------------
  // Pass limits
  // ----------------------------------------------------------------------------

  localparam real SETTLE_PS     = 6.0;    // last 32 cycles against pre-step value
  localparam real TRACK_RMS_PS  = 3.0;    // RTL against the linear model
  localparam real GAIN_MIN      = 0.9;    // fitted loop gain over design value
  localparam real GAIN_MAX      = 1.1;
  localparam real BW_MIN_MHZ    = 1.3;
  localparam real BW_MAX_MHZ    = 1.7;
  localparam int  CODE_TOL      = 3;      // fine LSBs after acquisition

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------

  logic                      ckr = 1'b0;
  logic                      rst_n;
  logic [TDC_BITS-1:0]       tdc_word = '0;
  logic                      tdc_sign = 1'b0;
  logic [9:0]                zero = 10'd320;
  logic [15:0]               period = 16'd500;
  logic [15:0]               gain = 16'd5000;
  logic                      dither_en = 1'b0;
  logic                      dither_count = 1'b0;
  logic                      loop_en = 1'b0;
  logic [9:0]                fine_preset = 10'd512;
  logic                      coefficient_write = 1'b0;
  logic [3:0]                alpha_shift = 4'd4;
  logic [3:0]                rho_mult = 4'd3;
  logic [4:0]                rho_shift = 5'd13;

  logic signed [ERROR_W-1:0] error;
  logic [5:0]                ones_now, count;
  logic                      clamp_high, clamp_low;
  logic [9:0]                limit;
  logic                      sat_low, sat_high;
  logic [1:0]                dither;
  logic [9:0]                fine_code;
  logic [30:0]               fine_t;
  logic [4:0]                fine_b;
  logic [17:0]               k_gain;
  logic                      k_busy, rail_low, rail_high;

  tdc_decode #(.TDC_BITS(TDC_BITS), .ERROR_W(ERROR_W)) u_decode (
    .clk (ckr), .rst_n, .tdc_word, .tdc_sign, .zero, .period, .dither_en, .dither_count,
    .ones (ones_now), .clamp_high, .clamp_low, .limit,
    .error, .count, .sat_low, .sat_high, .dither
  );

  loop_filter u_filter (
    .clk (ckr), .rst_n, .ones (ones_now), .clamp_high, .clamp_low, .loop_en,
    .fine_preset, .gain, .period, .zero, .limit, .coefficient_write,
    .alpha_shift, .rho_mult, .rho_shift,
    .fine_code, .fine_t, .fine_b, .k_gain, .k_busy, .rail_low, .rail_high
  );

  always #(T_REF / 2) ckr = ~ckr;

  // ----------------------------------------------------------------------------
  // Failure count
  // ----------------------------------------------------------------------------

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // Fine outputs against the code, every cycle of every case
  always @(negedge ckr) begin
    if (rst_n === 1'b1) begin
      logic [30:0] expected_t;
      for (int k = 0; k < 31; k++)
        expected_t[k] = (fine_code[9:5] > 5'(k));
      check(fine_t === expected_t && fine_b === fine_code[4:0],
            $sformatf("fine outputs %h %h for code %0d", fine_t, fine_b, fine_code));
    end
  end

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  integer seed = 7;

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  function automatic logic [TDC_BITS-1:0] thermometer(input int ones, input bit bubble);
    logic [TDC_BITS-1:0] word = '0;
    for (int i = 0; i < ones; i++)
      word[i] = 1'b1;
    if (bubble && ones > 1 && ones < TDC_BITS) begin
      word[ones-1] = 1'b0;
      word[ones]   = 1'b1;
    end
    return word;
  endfunction

  function automatic int expected_error(input int ones, input bit sign, input int zero_q4,
                                        input int period_q4);
    int half = (period_q4 / 2 > 1023) ? 1023 : period_q4 / 2;
    int raw  = ones * 16 - zero_q4;
    if (ones == 0 || ones == TDC_BITS)
      return sign ? half : -half;
    if (raw > half)
      return half;
    if (raw < -half)
      return -half;
    return raw;
  endfunction

  function automatic bit expected_clamp(input int ones, input bit sign, input int zero_q4,
                                        input int period_q4, input bit high);
    int half = (period_q4 / 2 > 1023) ? 1023 : period_q4 / 2;
    int raw  = ones * 16 - zero_q4;
    if (ones == 0 || ones == TDC_BITS)
      return high ? sign : !sign;
    return high ? (raw > half) : (raw < -half);
  endfunction

  task automatic write_coefficients(input int g, input int p);
    @(posedge ckr) #10;
    gain = 16'(g);
    period = 16'(p);
    coefficient_write = 1'b1;
    @(posedge ckr) #10;
    coefficient_write = 1'b0;
    @(posedge ckr) #10;
    check(k_busy === 1'b1, "divider not busy after a write");
    while (k_busy === 1'b1)
      @(posedge ckr) #10;
  endtask

  task automatic check_coefficients(input int g, input int p);
    longint k = (longint'(g) * 4096) / p;
    longint l = (p / 2 > 1023) ? 1023 : p / 2;
    if (k > 18'h3FFFF)
      k = 18'h3FFFF;
    check(k_gain == 18'(k), $sformatf("k_gain %0d for %0d / %0d", k_gain, g, p));
    check(u_filter.k_zero == 28'(k * zero), $sformatf("k_zero %0d", u_filter.k_zero));
    check(u_filter.k_limit == 28'(k * l), $sformatf("k_limit %0d", u_filter.k_limit));
  endtask

  // ----------------------------------------------------------------------------
  // Linear loop model
  // ----------------------------------------------------------------------------

  // REF-to-FB time after a REF step. The proportional term acts two cycles
  // after the reading and the integral term three cycles later than that.
  task automatic linear_step(input real g, input real step_ps, input int cycles,
                             output real response[]);
    real alpha = 1.0 / (1 << alpha_shift);
    real rho   = real'(rho_mult) / (1 << rho_shift);
    real fb = 0.0, acc = 0.0;
    response = new[cycles];
    for (int k = 0; k < cycles; k++) begin
      response[k] = fb - step_ps;
      if (k >= 5)
        acc += g * rho * response[k-5];
      if (k >= 2)
        fb -= g * alpha * response[k-2] + acc;
    end
  endtask

  // Closed-loop bandwidth and peaking of the same model
  task automatic linear_bandwidth(input real g, output real bw_mhz, output real peak_db);
    real alpha = 1.0 / (1 << alpha_shift);
    real rho   = real'(rho_mult) / (1 << rho_shift);
    real w, dr, di, cr, ci, zr, zi, lr, li, nr, ni, mag2, den;
    bw_mhz = 0.0;
    peak_db = -100.0;
    for (int i = 1; i <= 10000; i++) begin
      w  = 2.0 * 3.14159265358979 * (i * 1.0e3) / (1.0e12 / T_REF);
      dr = 1.0 - $cos(w);                         // 1 - z^-1
      di = $sin(w);
      den = dr * dr + di * di;
      zr = $cos(3.0 * w);                         // z^-3
      zi = -$sin(3.0 * w);
      cr = g * (alpha + rho * (zr * dr + zi * di) / den);   // g (alpha + rho z^-3 / (1 - z^-1))
      ci = g * rho * (zi * dr - zr * di) / den;
      zr = $cos(3.0 * w);                         // z^-3
      zi = -$sin(3.0 * w);
      nr = cr * zr - ci * zi;                     // C z^-3
      ni = cr * zi + ci * zr;
      lr = (nr * dr + ni * di) / den;             // L = C z^-3 / (1 - z^-1)
      li = (ni * dr - nr * di) / den;
      mag2 = (lr * lr + li * li) / ((1.0 + lr) * (1.0 + lr) + li * li);
      if (10.0 * $log10(mag2) > peak_db)
        peak_db = 10.0 * $log10(mag2);
      if (mag2 >= 0.5)
        bw_mhz = i * 1.0e-3;
    end
  endtask

  // ----------------------------------------------------------------------------
  // DCO and TDC model
  // ----------------------------------------------------------------------------

  real theta;             // DCO cycles at the last CKR edge
  real ref_shift;         // ps
  real delta;             // REF-to-FB time of the newest FB edge, ps
  int  cycle;
  logic [TDC_BITS-1:0] pending_word;
  logic                pending_sign;

  // Place FB edge 0 at delta_ps after REF 0, with CKR edge 0 as time origin
  task automatic model_start(input int code, input real delta_ps);
    real f = (F_CENTER + K_DCO * (code - 512)) * 1.0e-12;
    theta = f * (CKR_DELAY - delta_ps);
    cycle = 0;
    delta = delta_ps;
    ref_shift = 0.0;
    pending_word = thermometer(TDC_BITS / 2, 1'b0);
    pending_sign = 1'b1;
  endtask

  // Called just after CKR edge n, with fine_code set by that edge
  task automatic model_cycle();
    real f, t_fb, shift;
    int  ones;
    tdc_word = pending_word;
    tdc_sign = pending_sign;

    f = (F_CENTER + K_DCO * (int'(fine_code) - 512)) * 1.0e-12;
    t_fb = (DIVIDE * (cycle + 1) - theta) / f;    // after CKR edge n
    theta += f * T_REF;
    delta = t_fb - (T_REF - CKR_DELAY + ref_shift);

    shift = delta + OFFSET - dither * STEP / 4.0;
    ones = (shift < 0.0) ? 0 : int'($floor(shift / STEP));
    if (ones > TDC_BITS)
      ones = TDC_BITS;
    pending_word = thermometer(ones, random_below(5) == 0);
    pending_sign = (delta + OFFSET > 0.0);
    cycle++;
  endtask

  task automatic run_cycles(input int n, output real trace[]);
    trace = new[n];
    for (int i = 0; i < n; i++) begin
      @(posedge ckr) #10;
      model_cycle();
      trace[i] = delta;
    end
  endtask

  function automatic real mean(input real values[], input int first, input int last);
    real sum = 0.0;
    for (int i = first; i <= last; i++)
      sum += values[i];
    return sum / (last - first + 1);
  endfunction

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  real trace_lock[], trace_step[], trace_back[], trace_acq[], model[];
  real locked_delta, deviation, worst, rms, best_rms, best_gain, bw_mhz, peak_db;
  real gain_scale;
  int  codes_sum, seen, ones, length, expected;
  int  tally [4];
  int  previous;
  bit  sign;
  logic [14:0] lfsr_start;

  initial begin
    #100 rst_n = 1'b0;
    #20000 rst_n = 1'b1;

    // Decoder: counts with bubbles, saturation and both clamps. The clamp
    // thresholds follow zero and period two cycles after a change. The count
    // and clamps appear one edge after the word, the status one edge later.
    for (int trial = 0; trial < 400; trial++) begin
      ones = random_below(TDC_BITS + 1);
      sign = random_below(2);
      zero   = (trial % 2) ? 10'd320 : 10'd250;
      period = (trial % 5 == 0) ? 16'd3000 : (trial % 3) ? 16'd500 : 16'd360;
      repeat (2) @(posedge ckr);
      #10;
      tdc_word = thermometer(ones, random_below(2));
      tdc_sign = sign;
      expected = expected_error(ones, sign, zero, period);
      @(posedge ckr) #10;

      // Invert the word after its edge, which a count not held in registers shows
      tdc_word = ~tdc_word;
      tdc_sign = !sign;
      check(ones_now == 6'(ones), $sformatf("ones %0d for %0d ones", ones_now, ones));
      check(clamp_high == expected_clamp(ones, sign, zero, period, 1'b1)
            && clamp_low == expected_clamp(ones, sign, zero, period, 1'b0),
            $sformatf("clamp flags %b%b for %0d ones, sign %0d", clamp_high, clamp_low, ones, sign));
      @(posedge ckr) #10;
      check(int'(error) == expected, $sformatf("error %0d for %0d ones, sign %0d", error, ones, sign));
      check(count == 6'(ones), $sformatf("count %0d for %0d ones", count, ones));
      check(sat_low == (ones == 0) && sat_high == (ones == TDC_BITS),
            $sformatf("saturation flags %b%b for %0d ones", sat_high, sat_low, ones));
    end

    // Gain divider and offset products, including saturation and a zero period
    write_coefficients(5000, 500);
    check(k_gain == 18'd40960, $sformatf("k_gain %0d for 5000 / 31.25", k_gain));
    check_coefficients(5000, 500);
    zero = 10'd301;
    write_coefficients(3100, 363);
    check_coefficients(3100, 363);
    write_coefficients(65535, 1);
    check_coefficients(65535, 1);
    write_coefficients(5000, 0);
    check(k_gain == 18'h3FFFF, $sformatf("k_gain %0d for a zero period", k_gain));
    zero = 10'd320;
    write_coefficients(5000, 500);
    check_coefficients(5000, 500);

    // Loop off: the code follows the fine register
    fine_preset = 10'd700;
    repeat (2) @(posedge ckr);
    #10 check(fine_code == 10'd700, $sformatf("fine code %0d with the loop off", fine_code));
    fine_preset = 10'd31;
    repeat (2) @(posedge ckr);
    #10 check(fine_code == 10'd31, $sformatf("fine code %0d with the loop off", fine_code));

    // Dither: every value appears, the LFSR is maximal, off means zero
    dither_en = 1'b1;
    seen = 0;
    for (int i = 0; i < 64; i++) begin
      @(posedge ckr) #10;
      seen |= 1 << dither;
    end
    check(seen == 4'b1111, $sformatf("dither values seen %b", seen));
    lfsr_start = u_decode.lfsr;
    length = 0;
    do begin
      @(posedge ckr) #10;
      length++;
    end while (u_decode.lfsr != lfsr_start && length < 40000);
    check(length == 32767, $sformatf("LFSR period %0d", length));
    dither_en = 1'b0;
    @(posedge ckr) #10;
    check(dither == 2'b00, "dither not zero when disabled");

    // Open-loop gains for a constant error of +2 steps. K is 160 LSB a step,
    // so the first update adds 20 LSB and each later one 0.1171875 LSB.
    fine_preset = 10'd512;
    zero = 10'd320;
    tdc_word = thermometer(22, 1'b0);
    tdc_sign = 1'b1;
    loop_en = 1'b1;
    repeat (2) begin
      @(posedge ckr) #10;
      check(fine_code == 10'd512, $sformatf("code %0d in the first cycles", fine_code));
    end
    @(posedge ckr) #10;
    check(fine_code == 10'd532, $sformatf("code %0d after the proportional step", fine_code));
    repeat (199) @(posedge ckr);
    #10 check(fine_code == 10'd555, $sformatf("code %0d after 200 integrator steps", fine_code));

    // Saturated words take the clamp, 15.625 steps, in the direction of the
    // sign: 156.25 LSB at once and 0.9155 LSB a cycle after that
    loop_en = 1'b0;
    repeat (2) @(posedge ckr);
    #10;
    tdc_word = '0;
    tdc_sign = 1'b0;
    loop_en = 1'b1;
    repeat (3) @(posedge ckr);
    #10 check(fine_code == 10'd356, $sformatf("code %0d after a low clamp", fine_code));
    repeat (199) @(posedge ckr);
    #10 check(fine_code == 10'd175, $sformatf("code %0d after 200 low clamps", fine_code));
    loop_en = 1'b0;
    repeat (2) @(posedge ckr);
    #10;
    tdc_word = '1;
    tdc_sign = 1'b1;
    loop_en = 1'b1;
    repeat (3) @(posedge ckr);
    #10 check(fine_code == 10'd668, $sformatf("code %0d after a high clamp", fine_code));
    repeat (199) @(posedge ckr);
    #10 check(fine_code == 10'd849, $sformatf("code %0d after 200 high clamps", fine_code));

    // Integrator holds with the loop off and restarts from the preset
    loop_en = 1'b0;
    repeat (2) @(posedge ckr);
    #10 check(fine_code == 10'd512, $sformatf("code %0d with the loop off", fine_code));
    tdc_word = thermometer(18, 1'b0);
    loop_en = 1'b1;
    repeat (3) @(posedge ckr);
    #10 check(fine_code == 10'd492, $sformatf("code %0d after a restart", fine_code));
    loop_en = 1'b0;
    repeat (2) @(posedge ckr);
    #10;

    // Lock at preset codes, then a 100 ps REF step
    dither_en = 1'b1;
    fine_preset = 10'(LOCK_CODE);
    @(posedge ckr) #10;
    model_start(LOCK_CODE, 4.0);
    loop_en = 1'b1;
    run_cycles(200, trace_lock);
    locked_delta = mean(trace_lock, 136, 199);
    worst = 0.0;
    for (int i = 136; i < 200; i++)
      if ($abs(trace_lock[i] - locked_delta) > worst)
        worst = $abs(trace_lock[i] - locked_delta);
    $display("lock_wander_ps = %.2f", worst);
    check(worst < STEP, $sformatf("locked REF-to-FB wander %.2f ps", worst));

    ref_shift = 100.0;
    run_cycles(320, trace_step);

    worst = 0.0;
    for (int i = 288; i < 320; i++)
      if ($abs(trace_step[i] - locked_delta) > worst)
        worst = $abs(trace_step[i] - locked_delta);
    $display("settled_deviation_ps = %.2f", worst);
    check(worst < SETTLE_PS, $sformatf("deviation %.2f ps after 320 cycles", worst));

    // Fit the loop gain of the linear model to the RTL response
    best_rms = 1.0e9;
    best_gain = 0.0;
    for (int i = 0; i <= 100; i++) begin
      gain_scale = 0.5 + 0.01 * i;
      linear_step(gain_scale, 100.0, 320, model);
      rms = 0.0;
      for (int k = 0; k < 320; k++)
        rms += (trace_step[k] - locked_delta - model[k]) ** 2;
      rms = $sqrt(rms / 320);
      if (rms < best_rms) begin
        best_rms = rms;
        best_gain = gain_scale;
      end
    end
    linear_bandwidth(best_gain, bw_mhz, peak_db);
    $display("fitted_gain = %.2f", best_gain);
    $display("model_rms_ps = %.2f", best_rms);
    $display("bandwidth_mhz = %.3f", bw_mhz);
    $display("peaking_db = %.2f", peak_db);
    check(best_gain >= GAIN_MIN && best_gain <= GAIN_MAX,
          $sformatf("fitted loop gain %.2f", best_gain));
    check(best_rms < TRACK_RMS_PS, $sformatf("RTL differs from the model by %.2f ps rms", best_rms));
    check(bw_mhz >= BW_MIN_MHZ && bw_mhz <= BW_MAX_MHZ, $sformatf("bandwidth %.3f MHz", bw_mhz));

    // Step back, which needs a falling code
    ref_shift = 0.0;
    run_cycles(320, trace_back);
    worst = 0.0;
    for (int i = 288; i < 320; i++)
      if ($abs(trace_back[i] - locked_delta) > worst)
        worst = $abs(trace_back[i] - locked_delta);
    check(worst < SETTLE_PS, $sformatf("deviation %.2f ps after the step back", worst));

    // Acquisition from 1 MHz off, through the clamped error
    loop_en = 1'b0;
    fine_preset = 10'(LOCK_CODE + 40);
    repeat (2) @(posedge ckr);
    #10;
    model_start(LOCK_CODE + 40, 4.0);
    loop_en = 1'b1;
    run_cycles(600, trace_acq);
    codes_sum = 0;
    for (int i = 0; i < 64; i++) begin
      @(posedge ckr) #10;
      model_cycle();
      codes_sum += fine_code;
    end
    $display("acquired_code = %.1f", codes_sum / 64.0);
    check($abs(codes_sum / 64.0 - LOCK_FINE) <= CODE_TOL,
          $sformatf("code %.1f after acquisition", codes_sum / 64.0));
    check($abs(mean(trace_acq, 536, 599) - locked_delta) < STEP,
          $sformatf("acquired REF-to-FB %.1f ps against %.1f ps", mean(trace_acq, 536, 599),
                    locked_delta));
    check(!rail_low && !rail_high, "integrator at a rail after acquisition");

    // Dither count: every value once in any four cycles, bit-reversed order,
    // and the LFSR again once the count is off
    loop_en = 1'b0;
    dither_en = 1'b1;
    dither_count = 1'b1;
    repeat (2) @(posedge ckr);
    #10 previous = dither;
    for (int i = 0; i < 64; i++) begin
      if (i % 4 == 0)
        for (int v = 0; v < 4; v++)
          tally[v] = 0;
      @(posedge ckr) #10;
      tally[dither]++;
      check(dither == {~previous[1], previous[0] ^ previous[1]},
            $sformatf("dither count %0d after %0d", dither, previous));
      previous = dither;
      if (i % 4 == 3)
        check(tally[0] == 1 && tally[1] == 1 && tally[2] == 1 && tally[3] == 1,
              $sformatf("dither count tally %0d %0d %0d %0d", tally[0], tally[1], tally[2], tally[3]));
    end
    dither_count = 1'b0;
    @(posedge ckr) #10;
    lfsr_start = u_decode.lfsr;
    @(posedge ckr) #10;
    check(dither == lfsr_start[1:0], $sformatf("dither %0d is not the LFSR's %0d", dither, lfsr_start[1:0]));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
