// ------------------------------------------------------------------------------
// loop_filter.sv    Normalised PI filter driving the fine code
// ------------------------------------------------------------------------------

module loop_filter #(
  parameter int COUNT_W      = 6,
  parameter int GAIN_RESET   = 5000,
  parameter int PERIOD_RESET = 500,
  parameter int ZERO_RESET   = 320,
  parameter int FINE_RESET   = 512
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic [COUNT_W-1:0] ones,
  input  logic               clamp_high,
  input  logic               clamp_low,
  input  logic               loop_en,
  input  logic [9:0]         fine_preset,

  input  logic [15:0]        gain,
  input  logic [15:0]        period,
  input  logic [9:0]         zero,
  input  logic [9:0]         limit,
  input  logic               coefficient_write,
  input  logic [3:0]         alpha_shift,
  input  logic [3:0]         rho_mult,
  input  logic [4:0]         rho_shift,

  output logic [9:0]         fine_code,
  output logic [30:0]        fine_t,
  output logic [4:0]         fine_b,
  output logic [17:0]        k_gain,
  output logic               k_busy,
  output logic               rail_low,
  output logic               rail_high
);

  // ----------------------------------------------------------------------------
  // Formats
  // ----------------------------------------------------------------------------

  // k_gain                fine LSBs per TDC step, 8 fractional bits
  // k_zero, k_limit       k_gain times zero and limit, 12 fractional bits
  // proportional terms    fine LSBs, 4 fractional bits
  // integral terms        fine LSBs, 16 fractional bits
  localparam int K_W    = 18;
  localparam int KZ_W   = K_W + 10;
  localparam int QUOT_W = 28;
  localparam int PROP_F = 4;
  localparam int P_W    = KZ_W - 12 + PROP_F;
  localparam int ACC_F  = 16;
  localparam int I_W    = KZ_W + 4 + ACC_F - 12;
  localparam int ACC_W  = ACC_F + 13;
  localparam int INC_W  = I_W + 3;
  localparam int SUM_W  = P_W + 4;
  localparam int PC_W   = K_W + 4 - 12 + PROP_F;

  localparam longint K_RESET     = (longint'(GAIN_RESET) << 12) / longint'(PERIOD_RESET);
  localparam int     LIMIT_RESET = (PERIOD_RESET / 2 > 1023) ? 1023 : PERIOD_RESET / 2;

  localparam logic [QUOT_W-1:0]      K_MAX   = QUOT_W'((longint'(1) << K_W) - 1);
  localparam logic signed [INC_W:0]  ACC_MAX = (INC_W+1)'((longint'(1024) << ACC_F) - 1);

  // ----------------------------------------------------------------------------
  // Gain divider and offset products
  // ----------------------------------------------------------------------------

  // k_gain = gain / period by restoring division, one bit a cycle, then
  // k_zero and k_limit by shift and add. The old set stays in use until all
  // three are complete, which takes 38 cycles.
  logic [KZ_W-1:0]   k_zero, k_limit;

  logic              multiplying;
  logic [QUOT_W-1:0] dividend;
  logic [QUOT_W-1:0] quotient;
  logic [QUOT_W-1:0] quotient_next;
  logic [15:0]       remainder;
  logic [15:0]       divisor;
  logic [4:0]        steps;
  logic [16:0]       trial;
  logic              fits;
  logic [K_W-1:0]    k_pending;
  logic [KZ_W-1:0]   multiplicand, sum_zero, sum_limit;
  logic [KZ_W-1:0]   sum_zero_next, sum_limit_next;
  logic [9:0]        bits_zero, bits_limit;

  assign trial          = {remainder, dividend[QUOT_W-1]};
  assign fits           = (trial >= {1'b0, divisor});
  assign quotient_next  = {quotient[QUOT_W-2:0], fits};
  assign sum_zero_next  = bits_zero[0]  ? sum_zero + multiplicand  : sum_zero;
  assign sum_limit_next = bits_limit[0] ? sum_limit + multiplicand : sum_limit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      k_gain       <= K_W'(K_RESET);
      k_zero       <= KZ_W'(K_RESET * longint'(ZERO_RESET));
      k_limit      <= KZ_W'(K_RESET * longint'(LIMIT_RESET));
      k_busy       <= 1'b0;
      multiplying  <= 1'b0;
      dividend     <= '0;
      quotient     <= '0;
      remainder    <= '0;
      divisor      <= '0;
      steps        <= '0;
      k_pending    <= '0;
      multiplicand <= '0;
      sum_zero     <= '0;
      sum_limit    <= '0;
      bits_zero    <= '0;
      bits_limit   <= '0;
    end else if (coefficient_write) begin
      k_busy       <= 1'b1;
      multiplying  <= 1'b0;
      dividend     <= {gain, 12'b0};
      quotient     <= '0;
      remainder    <= '0;
      divisor      <= period;
      steps        <= 5'(QUOT_W);
    end else if (k_busy && !multiplying) begin
      dividend  <= dividend << 1;
      quotient  <= quotient_next;
      remainder <= fits ? 16'(trial - {1'b0, divisor}) : trial[15:0];
      steps     <= steps - 5'd1;

      // A zero period ends with an all-ones quotient, so it saturates too.
      // zero and limit are taken here, after the period has reached limit.
      if (steps == 5'd1) begin
        k_pending    <= (quotient_next > K_MAX) ? '1 : quotient_next[K_W-1:0];
        multiplicand <= (quotient_next > K_MAX) ? KZ_W'(K_MAX) : KZ_W'(quotient_next);
        sum_zero     <= '0;
        sum_limit    <= '0;
        bits_zero    <= zero;
        bits_limit   <= limit;
        steps        <= 5'd10;
        multiplying  <= 1'b1;
      end
    end else if (k_busy) begin
      multiplicand <= multiplicand << 1;
      sum_zero     <= sum_zero_next;
      sum_limit    <= sum_limit_next;
      bits_zero    <= bits_zero >> 1;
      bits_limit   <= bits_limit >> 1;
      steps        <= steps - 5'd1;
      if (steps == 5'd1) begin
        k_gain      <= k_pending;
        k_zero      <= sum_zero_next;
        k_limit     <= sum_limit_next;
        k_busy      <= 1'b0;
        multiplying <= 1'b0;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Adders
  // ----------------------------------------------------------------------------

  // Kogge-Stone, because a ripple carry in the loop takes most of a cycle.
  // Narrower sums use the low bits.
  localparam int FAST_W = INC_W + 1;

  function automatic logic [FAST_W-1:0] fast_add(input logic [FAST_W-1:0] a,
                                                 input logic [FAST_W-1:0] b);
    logic [FAST_W-1:0] generate_bits, propagate_bits;
    generate_bits  = a & b;
    propagate_bits = a ^ b;
    for (int distance = 1; distance < FAST_W; distance = distance * 2)
      for (int i = FAST_W - 1; i >= distance; i--) begin
        generate_bits[i]  = generate_bits[i] | (propagate_bits[i] & generate_bits[i-distance]);
        propagate_bits[i] = propagate_bits[i] & propagate_bits[i-distance];
      end
    return a ^ b ^ {generate_bits[FAST_W-2:0], 1'b0};
  endfunction

  // Sum with a carry in, by one extra bit below
  function automatic logic [FAST_W-2:0] add_one(input logic [FAST_W-2:0] a,
                                               input logic [FAST_W-2:0] b);
    return (FAST_W-1)'(fast_add({a, 1'b1}, {b, 1'b1}) >> 1);
  endfunction

  // Three operands to two, carry first
  function automatic logic [2*FAST_W-1:0] compress(input logic [FAST_W-1:0] a,
                                                   input logic [FAST_W-1:0] b,
                                                   input logic [FAST_W-1:0] c);
    return {FAST_W'(((a & b) | (a & c) | (b & c)) << 1), a ^ b ^ c};
  endfunction

  // ----------------------------------------------------------------------------
  // Weights
  // ----------------------------------------------------------------------------

  // Per count of the word, at the zero, and at the clamp, then their tables.
  // These change only with the registers, and are registered in steps to keep
  // the products, shifts and multiples out of the loop paths.
  logic [PC_W-1:0]         p_count;
  logic [P_W-1:0]          p_zero, p_limit;
  logic [I_W-1:0]          rho_count, rho_zero, rho_limit;
  logic [I_W-1:0]          half_count [2], half_zero [2], half_limit [2];
  logic [I_W-1:0]          i_count, i_zero, i_limit;
  logic [K_W+3:0]          k_count;

  assign k_count = {k_gain, 4'b0000};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      p_count   <= '0;
      p_zero    <= '0;
      p_limit   <= '0;
      for (int h = 0; h < 2; h++) begin
        half_count[h] <= '0;
        half_zero[h]  <= '0;
        half_limit[h] <= '0;
      end
      rho_count <= '0;
      rho_zero  <= '0;
      rho_limit <= '0;
      i_count   <= '0;
      i_zero    <= '0;
      i_limit   <= '0;
    end else begin
      p_count   <= PC_W'((k_count >> alpha_shift) >> (12 - PROP_F));
      p_zero    <= P_W'((k_zero >> alpha_shift) >> (12 - PROP_F));
      p_limit   <= P_W'((k_limit >> alpha_shift) >> (12 - PROP_F));
      for (int h = 0; h < 2; h++) begin
        half_count[h] <= (I_W'(k_count) * I_W'(rho_mult[2*h +: 2])) << (2*h);
        half_zero[h]  <= (I_W'(k_zero) * I_W'(rho_mult[2*h +: 2])) << (2*h);
        half_limit[h] <= (I_W'(k_limit) * I_W'(rho_mult[2*h +: 2])) << (2*h);
      end
      rho_count <= half_count[0] + half_count[1];
      rho_zero  <= half_zero[0] + half_zero[1];
      rho_limit <= half_limit[0] + half_limit[1];
      i_count   <= (rho_count << (ACC_F - 12)) >> rho_shift;
      i_zero    <= (rho_zero << (ACC_F - 12)) >> rho_shift;
      i_limit   <= (rho_limit << (ACC_F - 12)) >> rho_shift;
    end
  end

  // Products with the count go in radix 8, from tables of the seven multiples,
  // so the count may have at most six bits (TDC_BITS up to 63).
  // The proportional low digit also carries the rounding half LSB and the
  // offset of the zero.
  logic [PC_W+2:0]         p_multiple [8];
  logic [I_W+2:0]          i_multiple [8];
  logic [PC_W+2:0]         p_triple, p_quintuple, p_septuple;
  logic [I_W+2:0]          i_triple, i_quintuple, i_septuple;
  logic signed [SUM_W-1:0] p_low [8];
  logic signed [SUM_W-1:0] p_high_offset, p_low_offset;
  logic signed [INC_W-1:0] i_zero_negative, i_limit_signed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int l = 0; l < 8; l++)
        p_low[l] <= '0;
      p_triple        <= '0;
      p_quintuple     <= '0;
      p_septuple      <= '0;
      i_triple        <= '0;
      i_quintuple     <= '0;
      i_septuple      <= '0;
      p_high_offset   <= '0;
      p_low_offset    <= '0;
      i_zero_negative <= '0;
      i_limit_signed  <= '0;
    end else begin
      for (int l = 0; l < 8; l++)
        p_low[l] <= SUM_W'(1 << (PROP_F - 1)) - $signed(SUM_W'(p_zero))
                  + $signed(SUM_W'((PC_W+3)'(p_count) * (PC_W+3)'(l)));
      p_triple        <= (PC_W+3)'(p_count) * 3;
      p_quintuple     <= (PC_W+3)'(p_count) * 5;
      p_septuple      <= (PC_W+3)'(p_count) * 7;
      i_triple        <= (I_W+3)'(i_count) * 3;
      i_quintuple     <= (I_W+3)'(i_count) * 5;
      i_septuple      <= (I_W+3)'(i_count) * 7;
      p_high_offset   <= SUM_W'(1 << (PROP_F - 1)) + $signed(SUM_W'(p_limit));
      p_low_offset    <= SUM_W'(1 << (PROP_F - 1)) - $signed(SUM_W'(p_limit));
      i_zero_negative <= -$signed(INC_W'(i_zero));
      i_limit_signed  <= $signed(INC_W'(i_limit));
    end
  end

  // Even multiples are shifts of the registered ones
  always_comb begin
    p_multiple[0] = '0;
    p_multiple[1] = (PC_W+3)'(p_count);
    p_multiple[2] = (PC_W+3)'(p_count) << 1;
    p_multiple[3] = p_triple;
    p_multiple[4] = (PC_W+3)'(p_count) << 2;
    p_multiple[5] = p_quintuple;
    p_multiple[6] = p_triple << 1;
    p_multiple[7] = p_septuple;
    i_multiple[0] = '0;
    i_multiple[1] = (I_W+3)'(i_count);
    i_multiple[2] = (I_W+3)'(i_count) << 1;
    i_multiple[3] = i_triple;
    i_multiple[4] = (I_W+3)'(i_count) << 2;
    i_multiple[5] = i_quintuple;
    i_multiple[6] = i_triple << 1;
    i_multiple[7] = i_septuple;
  end

  // ----------------------------------------------------------------------------
  // Integral path
  // ----------------------------------------------------------------------------

  // The count is multiplied, added and accumulated on three successive
  // edges, so the integral term reaches the code three cycles after the
  // proportional term and its arithmetic stays off the word path.
  localparam int STEP_W = ACC_W - 1;

  localparam logic signed [INC_W-1:0] STEP_MAX = INC_W'((longint'(1) << (STEP_W - 1)) - 1);
  localparam logic signed [INC_W-1:0] STEP_MIN = -STEP_MAX - 1;

  logic [5:0]                ones_wide;

  logic [FAST_W-1:0]         partial_sum, partial_carry;
  logic [INC_W-1:0]          term_sum, term_carry;
  logic signed [STEP_W-1:0]  increment_kept;
  logic signed [ACC_W-1:0]   integrator;
  logic signed [ACC_W:0]     integrator_sum;
  logic                      sum_negative, sum_over;
  logic                      running, words_valid;

  assign ones_wide = 6'(ones);

  // Terms of the increment in carry-save form. The low clamp is the
  // complement of the limit plus one.
  always_comb begin
    partial_sum   = '0;
    partial_carry = '0;
    if (loop_en && words_valid) begin
      if (clamp_high) begin
        partial_sum   = FAST_W'(i_limit_signed);
      end else if (clamp_low) begin
        partial_sum   = ~FAST_W'(i_limit_signed);
        partial_carry = FAST_W'(1);
      end else begin
        {partial_carry, partial_sum} = compress(FAST_W'(i_multiple[ones_wide[2:0]]),
                                                FAST_W'(i_multiple[ones_wide[5:3]]) << 3,
                                                FAST_W'(i_zero_negative));
      end
    end
  end

  // An increment beyond STEP_W bits takes the integrator to a rail from any
  // value in range, so it is saturated there to keep the integrator add short.
  // The add is a carry select, and each upper half decides its own saturation
  // before the lower carry arrives.
  localparam int STEP_SPLIT = 20;
  localparam int STEP_UP_W  = INC_W - STEP_SPLIT;

  logic [STEP_SPLIT:0]                step_lower;
  logic [1:0][STEP_UP_W-1:0]         step_upper;
  logic [1:0]                         step_over, step_under;
  logic [1:0][STEP_W-STEP_SPLIT-1:0]  step_top;
  logic [STEP_W-1:0]                  increment_next;

  assign step_lower    = (STEP_SPLIT+1)'(fast_add(FAST_W'(term_sum[STEP_SPLIT-1:0]),
                                                  FAST_W'(term_carry[STEP_SPLIT-1:0])));
  assign step_upper[0] = STEP_UP_W'(fast_add(FAST_W'(term_sum[INC_W-1:STEP_SPLIT]),
                                             FAST_W'(term_carry[INC_W-1:STEP_SPLIT])));
  assign step_upper[1] = STEP_UP_W'(add_one((FAST_W-1)'(term_sum[INC_W-1:STEP_SPLIT]),
                                            (FAST_W-1)'(term_carry[INC_W-1:STEP_SPLIT])));

  for (genvar c = 0; c < 2; c++) begin : step_half
    assign step_under[c] = step_upper[c][STEP_UP_W-1]
                        && (step_upper[c][STEP_UP_W-1:STEP_W-1-STEP_SPLIT] != '1);
    assign step_over[c]  = !step_upper[c][STEP_UP_W-1]
                        && (step_upper[c][STEP_UP_W-1:STEP_W-1-STEP_SPLIT] != '0);
    assign step_top[c]   = step_under[c] ? STEP_MIN[STEP_W-1:STEP_SPLIT]
                         : step_over[c]  ? STEP_MAX[STEP_W-1:STEP_SPLIT]
                         : step_upper[c][STEP_W-STEP_SPLIT-1:0];
  end

  always_comb begin
    if (step_lower[STEP_SPLIT])
      increment_next = {step_top[1], step_over[1] ? {STEP_SPLIT{1'b1}}
                                       : step_under[1] ? STEP_SPLIT'(0)
                                       : step_lower[STEP_SPLIT-1:0]};
    else
      increment_next = {step_top[0], step_over[0] ? {STEP_SPLIT{1'b1}}
                                       : step_under[0] ? STEP_SPLIT'(0)
                                       : step_lower[STEP_SPLIT-1:0]};
  end

  assign integrator_sum = $signed((ACC_W+1)'(fast_add(FAST_W'(integrator),
                                                      FAST_W'(increment_kept))));
  assign sum_negative   = integrator_sum[ACC_W];
  assign sum_over       = !sum_negative && (integrator_sum[ACC_W-1:ACC_F+10] != '0);

  // The loop acts only on words read after the first enabled edge, because
  // the word read at that edge may predate the enable. Such a word is still
  // in the count register one edge later, so code and integrator wait for
  // words_valid.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running        <= 1'b0;
      words_valid    <= 1'b0;
      integrator     <= '0;
      increment_kept <= '0;
      term_sum       <= '0;
      term_carry     <= '0;
      rail_low       <= 1'b0;
      rail_high      <= 1'b0;
    end else begin
      term_sum       <= INC_W'(partial_sum);
      term_carry     <= INC_W'(partial_carry);

      increment_kept <= increment_next;

      // Anti-windup at the code rails
      if (!loop_en) begin
        running     <= 1'b0;
        words_valid <= 1'b0;
      end else if (!running) begin
        running    <= 1'b1;
        integrator <= ACC_W'(fine_preset) <<< ACC_F;
        rail_low   <= 1'b0;
        rail_high  <= 1'b0;
      end else begin
        words_valid <= 1'b1;
        if (sum_negative)
          integrator <= '0;
        else if (sum_over)
          integrator <= ACC_W'(ACC_MAX);
        else
          integrator <= ACC_W'(integrator_sum);
        rail_low  <= sum_negative;
        rail_high <= sum_over;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Word path
  // ----------------------------------------------------------------------------

  // The count arrives from the pair count registers, so only two selects,
  // one add and the code limits follow it. The sums with the integrator and
  // the codes of the clamped cases settle from registers meanwhile.
  function automatic logic [30:0] thermometer(input logic [4:0] upper);
    for (int k = 0; k < 31; k++)
      thermometer[k] = (upper > 5'(k));
  endfunction

  function automatic logic [9:0] limit_code(input logic signed [SUM_W-1:0] value);
    if (value[SUM_W-1])
      return 10'd0;
    else if (value[SUM_W-2:PROP_F+10] != '0)
      return 10'd1023;
    else
      return value[PROP_F +: 10];
  endfunction

  logic signed [SUM_W-1:0] integrator_q;
  logic signed [SUM_W-1:0] low_sum [8];
  logic signed [SUM_W-1:0] base_high, base_low;
  logic [9:0]              code_high, code_low;
  logic [30:0]             fine_t_high, fine_t_low, fine_t_count, fine_t_preset;
  logic [9:0]              code_count, code_load;
  logic [30:0]             fine_t_load;

  assign integrator_q = SUM_W'(integrator >>> (ACC_F - PROP_F));
  assign base_high    = SUM_W'(fast_add(FAST_W'(integrator_q), FAST_W'(p_high_offset)));
  assign base_low     = SUM_W'(fast_add(FAST_W'(integrator_q), FAST_W'(p_low_offset)));
  assign code_high    = limit_code(base_high);
  assign code_low     = limit_code(base_low);

  always_comb
    for (int l = 0; l < 8; l++)
      low_sum[l] = SUM_W'(fast_add(FAST_W'(integrator_q), FAST_W'(p_low[l])));

  // Carry select at the top code bit. Both upper halves and their limits are
  // ready before the carry of the lower half, which only picks one of them.
  localparam int SPLIT   = PROP_F + 9;
  localparam int UPPER_W = SUM_W - SPLIT;

  logic [SUM_W-1:0]   addend_low, addend_high;
  logic [SPLIT:0]     lower;
  logic [UPPER_W-1:0] upper [2];
  logic [1:0]         upper_negative, upper_over;
  logic [UPPER_W-1:0] upper_sum;
  logic               sum_below, sum_above;

  assign addend_low  = low_sum[ones_wide[2:0]];
  assign addend_high = SUM_W'(p_multiple[ones_wide[5:3]]) << 3;

  assign lower    = (SPLIT+1)'(fast_add(FAST_W'(addend_low[SPLIT-1:0]),
                                        FAST_W'(addend_high[SPLIT-1:0])));
  assign upper[0] = UPPER_W'(fast_add(FAST_W'(addend_low[SUM_W-1:SPLIT]),
                                      FAST_W'(addend_high[SUM_W-1:SPLIT])));
  assign upper[1] = UPPER_W'(add_one((FAST_W-1)'(addend_low[SUM_W-1:SPLIT]),
                                     (FAST_W-1)'(addend_high[SUM_W-1:SPLIT])));

  always_comb
    for (int c = 0; c < 2; c++) begin
      upper_negative[c] = upper[c][UPPER_W-1];
      upper_over[c]     = !upper[c][UPPER_W-1] && (upper[c][UPPER_W-2:1] != '0);
    end

  assign upper_sum = lower[SPLIT] ? upper[1] : upper[0];
  assign sum_below = lower[SPLIT] ? upper_negative[1] : upper_negative[0];
  assign sum_above = lower[SPLIT] ? upper_over[1] : upper_over[0];

  assign code_count = sum_below ? 10'd0
                    : sum_above ? 10'd1023
                    : {upper_sum[0], lower[SPLIT-1:PROP_F]};

  // The thermometer of each candidate is decoded before the select, and that
  // of the sum beside its limits, to keep the decoder off the end of the path.
  assign fine_t_high   = thermometer(code_high[9:5]);
  assign fine_t_low    = thermometer(code_low[9:5]);
  assign fine_t_preset = thermometer(fine_preset[9:5]);
  assign fine_t_count  = sum_below ? '0
                       : sum_above ? '1
                       : thermometer({upper_sum[0], lower[SPLIT-1:PROP_F+5]});

  always_comb begin
    if (!(loop_en && words_valid)) begin
      code_load   = fine_preset;
      fine_t_load = fine_t_preset;
    end else if (clamp_high) begin
      code_load   = code_high;
      fine_t_load = fine_t_high;
    end else if (clamp_low) begin
      code_load   = code_low;
      fine_t_load = fine_t_low;
    end else begin
      code_load   = code_count;
      fine_t_load = fine_t_count;
    end
  end

  // Register the decoded code so the DCO switches see no decoder glitches
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine_code <= 10'(FINE_RESET);
      fine_b    <= 5'(FINE_RESET);
      for (int k = 0; k < 31; k++)
        fine_t[k] <= ((FINE_RESET >> 5) > k);
    end else begin
      fine_code <= code_load;
      fine_b    <= code_load[4:0];
      fine_t    <= fine_t_load;
    end
  end

endmodule
