// ------------------------------------------------------------------------------
// tdc_decode.sv    TDC word to clamped phase error, TDC dither
// ------------------------------------------------------------------------------

module tdc_decode #(
  parameter int TDC_BITS = 40,
  parameter int COUNT_W  = $clog2(TDC_BITS + 1),
  parameter int ERROR_W  = 11
) (
  input  logic                      clk,
  input  logic                      rst_n,

  input  logic [TDC_BITS-1:0]       tdc_word,
  input  logic                      tdc_sign,
  input  logic [9:0]                zero,
  input  logic [15:0]               period,
  input  logic                      dither_en,
  input  logic                      dither_count,

  output logic [COUNT_W-1:0]        ones,
  output logic                      clamp_high,
  output logic                      clamp_low,
  output logic [9:0]                limit,

  output logic signed [ERROR_W-1:0] error,
  output logic [COUNT_W-1:0]        count,
  output logic                      sat_low,
  output logic                      sat_high,
  output logic [1:0]                dither
);

  // ----------------------------------------------------------------------------
  // Count of ones
  // ----------------------------------------------------------------------------

  // A count of ones ignores bubbles near the transition, which a priority
  // encoder would turn into errors of several steps. The word arrives late in
  // the cycle, so only counts of groups of eight, summed in pairs and reduced
  // to carry-save form, are taken at the next edge. Up to four pairs
  // (TDC_BITS up to 64) are supported.
  localparam int GROUP   = 8;
  localparam int GROUPS  = (TDC_BITS + 2*GROUP - 1) / (2*GROUP) * 2;
  localparam int PAIRS   = GROUPS / 2;
  localparam int GROUP_W = $clog2(GROUP + 1);
  localparam int PAIR_W  = $clog2(2*GROUP + 1);

  logic [GROUPS*GROUP-1:0] word_padded;
  logic [GROUP_W-1:0]      group_count [GROUPS];
  logic [COUNT_W-1:0]      pair_count [4];
  logic [COUNT_W-1:0]      partial_sum, partial_carry, first_sum, first_carry;
  logic [COUNT_W-1:0]      count_sum, count_carry;
  logic                    word_low, word_high, word_sign;

  assign word_padded = (GROUPS*GROUP)'(tdc_word);

  // Balanced tree of one group
  function automatic logic [GROUP_W-1:0] count_group(input logic [GROUP-1:0] bits);
    logic [GROUP_W-1:0] node [2*GROUP];
    for (int i = 0; i < GROUP; i++)
      node[GROUP + i] = GROUP_W'(bits[i]);
    for (int i = GROUP - 1; i >= 1; i--)
      node[i] = node[2*i] + node[2*i + 1];
    return node[1];
  endfunction

  // Three operands to two, carry first
  function automatic logic [2*COUNT_W-1:0] compress(input logic [COUNT_W-1:0] a,
                                                    input logic [COUNT_W-1:0] b,
                                                    input logic [COUNT_W-1:0] c);
    return {COUNT_W'(((a & b) | (a & c) | (b & c)) << 1), a ^ b ^ c};
  endfunction

  always_comb begin
    for (int g = 0; g < GROUPS; g++)
      group_count[g] = count_group(word_padded[g*GROUP +: GROUP]);
    for (int j = 0; j < 4; j++)
      pair_count[j] = (j < PAIRS) ? COUNT_W'(PAIR_W'(group_count[2*j])
                                             + PAIR_W'(group_count[2*j + 1])) : '0;

    {first_carry, first_sum} = compress(pair_count[0], pair_count[1], pair_count[2]);
    if (PAIRS == 4)
      {partial_carry, partial_sum} = compress(first_sum, first_carry, pair_count[3]);
    else if (PAIRS == 3)
      {partial_carry, partial_sum} = {first_carry, first_sum};
    else
      {partial_carry, partial_sum} = {pair_count[1], pair_count[0]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_sum   <= '0;
      count_carry <= '0;
      word_low    <= 1'b0;
      word_high   <= 1'b0;
      word_sign   <= 1'b0;
    end else begin
      count_sum   <= partial_sum;
      count_carry <= partial_carry;
      word_low    <= (tdc_word == '0);
      word_high   <= (tdc_word == '1);
      word_sign   <= tdc_sign;
    end
  end

  assign ones = count_sum + count_carry;

  // ----------------------------------------------------------------------------
  // Clamp thresholds
  // ----------------------------------------------------------------------------

  // The error is clamped at half a period, and never beyond the error width
  // (64 steps). Counts at or above high_from, or below low_below, are clamped.
  localparam int LIMIT_MAX = (1 << (ERROR_W - 1)) - 1;

  logic [10:0] high_from;
  logic [10:0] low_below;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      limit     <= '0;
      high_from <= '0;
      low_below <= '0;
    end else begin
      limit     <= (period[15:1] > 15'(LIMIT_MAX)) ? 10'(LIMIT_MAX) : period[10:1];
      high_from <= 11'(({1'b0, zero} + {1'b0, limit}) >> 4) + 11'd1;
      low_below <= (zero > limit) ? ({1'b0, zero} - {1'b0, limit} + 11'd15) >> 4 : 11'd0;
    end
  end

  // A saturated word carries no magnitude, so the PFD sign picks the rail.
  logic saturated;

  assign saturated  = word_low || word_high;
  assign clamp_high = saturated ? word_sign  : (11'(ones) >= high_from);
  assign clamp_low  = saturated ? !word_sign : (11'(ones) < low_below);

  // ----------------------------------------------------------------------------
  // Error and status copies
  // ----------------------------------------------------------------------------

  // Steps with four fractional bits, like the zero and period registers
  logic signed [15:0] raw;

  assign raw = $signed(16'({ones, 4'b0000})) - $signed(16'(zero));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error    <= '0;
      count    <= '0;
      sat_low  <= 1'b0;
      sat_high <= 1'b0;
    end else begin
      if (clamp_high)
        error <= $signed({1'b0, limit});
      else if (clamp_low)
        error <= -$signed({1'b0, limit});
      else
        error <= ERROR_W'(raw);
      count    <= ones;
      sat_low  <= word_low;
      sat_high <= word_high;
    end
  end

  // ----------------------------------------------------------------------------
  // Dither
  // ----------------------------------------------------------------------------

  // Consecutive LFSR outputs share a bit, so over a few dozen readings its four
  // values are far from equal in number and an averaged reading moves with
  // its phase. Averaged readings therefore take the count, which holds every
  // value once in any four cycles, and tracking keeps the LFSR. The count is
  // bit-reversed so that two consecutive values span half the dither range.
  logic [14:0] lfsr;
  logic [1:0]  turn;

  // x^15 + x^14 + 1, maximal length (32767 states)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr   <= 15'h0001;
      turn   <= 2'd0;
      dither <= 2'b00;
    end else if (dither_en) begin
      lfsr   <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      turn   <= turn + 2'd1;
      dither <= dither_count ? {turn[0], turn[1]} : lfsr[1:0];
    end else begin
      dither <= 2'b00;
    end
  end

endmodule
