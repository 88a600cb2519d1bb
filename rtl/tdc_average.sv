// ------------------------------------------------------------------------------
// tdc_average.sv    Averaged TDC zero and period readings
// ------------------------------------------------------------------------------

module tdc_average #(
  parameter int COUNT_W = 6
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               clear,
  input  logic               start,

  input  logic [COUNT_W-1:0] count,
  input  logic               saturated,

  input  logic [7:0]         read_skip,
  input  logic [2:0]         read_shift,

  output logic [1:0]         tdc_sel,
  output logic               busy,
  output logic               done,
  output logic               invalid,
  output logic [9:0]         zero,
  output logic [15:0]        period
);

  // ----------------------------------------------------------------------------
  // Readings
  // ----------------------------------------------------------------------------

  // At most 64 readings of at most 63, so 12 bits a sum
  localparam int SUM_W = 12;

  typedef enum logic [1:0] {
    IDLE,
    SKIP,
    SUM,
    SCALE
  } phase_t;

  phase_t           phase;
  logic [6:0]       cycles;
  logic [7:0]       skipped;
  logic [SUM_W-1:0] sum, sum_zero, sum_early;
  logic             saturation_seen;
  logic [2:0]       shift;
  logic [6:0]       readings;

  // At least four readings a set, one period of the dither count
  assign shift    = (read_shift > 3'd6) ? 3'd6 : (read_shift < 3'd2) ? 3'd2 : read_shift;
  assign readings = 7'd1 << shift;

  // Scaled to steps with four fractional bits
  logic signed [SUM_W+4:0] period_scaled;
  logic [SUM_W+3:0]        zero_scaled;

  assign zero_scaled   = ({sum_zero, 4'b0000}) >> shift;
  assign period_scaled = $signed({1'b0, sum_early, 4'b0000} - {1'b0, sum, 4'b0000}) >>> shift;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= IDLE;
      tdc_sel         <= 2'd0;
      cycles          <= '0;
      skipped         <= '0;
      sum             <= '0;
      sum_zero        <= '0;
      sum_early       <= '0;
      saturation_seen <= 1'b0;
      done            <= 1'b0;
      invalid         <= 1'b0;
      zero            <= '0;
      period          <= '0;
    end else begin
      done <= 1'b0;

      if (clear) begin
        phase   <= IDLE;
        tdc_sel <= 2'd0;
      end else begin
        case (phase)
          IDLE: begin
            if (start) begin
              tdc_sel         <= 2'd1;
              skipped         <= '0;
              saturation_seen <= 1'b0;
              phase           <= SKIP;
            end
          end

          // Readings of the previous select still in the word path
          SKIP: begin
            skipped <= skipped + 8'd1;
            cycles  <= '0;
            sum     <= '0;
            if ({1'b0, skipped} + 9'd1 >= {1'b0, read_skip})
              phase <= SUM;
          end

          SUM: begin
            sum             <= sum + SUM_W'(count);
            saturation_seen <= saturation_seen || saturated;
            cycles          <= cycles + 7'd1;
            if (cycles + 7'd1 == readings) begin
              skipped <= '0;
              case (tdc_sel)
                2'd1: begin
                  sum_zero <= sum + SUM_W'(count);
                  tdc_sel  <= 2'd2;
                  phase    <= SKIP;
                end
                2'd2: begin
                  sum_early <= sum + SUM_W'(count);
                  tdc_sel   <= 2'd3;
                  phase     <= SKIP;
                end
                default: begin
                  sum     <= sum + SUM_W'(count);
                  tdc_sel <= 2'd0;
                  phase   <= SCALE;
                end
              endcase
            end
          end

          SCALE: begin
            zero    <= 10'(zero_scaled);
            period  <= 16'(period_scaled);
            invalid <= saturation_seen || (period_scaled <= 0) || (zero_scaled > 1023);
            done    <= 1'b1;
            phase   <= IDLE;
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

  assign busy = (phase != IDLE);

endmodule
