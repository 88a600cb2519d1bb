// ------------------------------------------------------------------------------
// tdc_decode.sv    TDC word to clamped phase error, dither LFSR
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
  // Thermometer decode
  // ----------------------------------------------------------------------------

  // A count of ones ignores bubbles near the transition, which a priority
  // encoder would turn into errors of several steps. It is summed as a
  // balanced tree because it leads the word path.
  localparam int LEAVES = 1 << $clog2(TDC_BITS);

  logic [COUNT_W-1:0] partial [2*LEAVES];

  always_comb begin
    for (int i = 0; i < LEAVES; i++)
      partial[LEAVES + i] = (i < TDC_BITS) ? COUNT_W'(tdc_word[i]) : '0;
    for (int i = LEAVES - 1; i >= 1; i--)
      partial[i] = partial[2*i] + partial[2*i + 1];
    partial[0] = '0;
  end

  assign ones = partial[1];

  logic all_low, all_high;

  assign all_low  = (tdc_word == '0);
  assign all_high = (tdc_word == '1);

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

  assign saturated  = all_low || all_high;
  assign clamp_high = saturated ? tdc_sign  : (11'(ones) >= high_from);
  assign clamp_low  = saturated ? !tdc_sign : (11'(ones) < low_below);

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
      sat_low  <= all_low;
      sat_high <= all_high;
    end
  end

  // ----------------------------------------------------------------------------
  // Dither LFSR
  // ----------------------------------------------------------------------------

  // x^15 + x^14 + 1, maximal length (32767 states)
  logic [14:0] lfsr;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr   <= 15'h0001;
      dither <= 2'b00;
    end else if (dither_en) begin
      lfsr   <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      dither <= lfsr[1:0];
    end else begin
      dither <= 2'b00;
    end
  end

endmodule
