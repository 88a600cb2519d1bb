// ------------------------------------------------------------------------------
// band_search.sv    Binary search of the coarse band by phase drift
// ------------------------------------------------------------------------------

module band_search #(
  parameter int COUNT_W    = 6,
  parameter int FINE_START = 512
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               clear,
  input  logic               start,

  input  logic [COUNT_W-1:0] count,
  input  logic               saturated,
  input  logic               late,

  input  logic [7:0]         band_settle,
  input  logic [7:0]         band_first,
  input  logic [9:0]         band_span,
  input  logic [9:0]         band_half,

  output logic [5:0]         coarse,
  output logic [9:0]         fine,
  output logic               div_restart,
  output logic               busy,
  output logic               done,
  output logic [5:0]         band
);

  // ----------------------------------------------------------------------------
  // Reading position
  // ----------------------------------------------------------------------------

  // A saturated word is placed beyond either end of the count, on the side
  // given by the PFD, so a drift into or out of the span still orders.
  localparam int POS_W = COUNT_W + 2;

  logic signed [POS_W-1:0] position, first_position;

  always_comb begin
    if (saturated)
      position = late ? POS_W'((1 << COUNT_W) + 1) : -POS_W'(1);
    else
      position = $signed(POS_W'(count));
  end

  // ----------------------------------------------------------------------------
  // Search
  // ----------------------------------------------------------------------------

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    MEASURE
  } phase_t;

  phase_t      phase;
  logic [10:0] cycles;
  logic [5:0]  result;
  logic [5:0]  bit_mask;
  logic        final_trial;
  logic        slow;
  logic [10:0] second_at;

  assign second_at = 11'(band_first) + 11'(band_span);
  assign slow      = (position > first_position)
                  || (position == first_position && saturated && late);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      cycles         <= '0;
      result         <= '0;
      bit_mask       <= '0;
      final_trial    <= 1'b0;
      first_position <= '0;
      coarse         <= 6'd32;
      fine           <= 10'(FINE_START);
      div_restart    <= 1'b0;
      done           <= 1'b0;
      band           <= 6'd32;
    end else begin
      done        <= 1'b0;
      div_restart <= 1'b0;

      if (clear) begin
        phase <= IDLE;
        fine  <= 10'(FINE_START);
      end else begin
        case (phase)
          IDLE: begin
            if (start) begin
              result      <= '0;
              bit_mask    <= 6'b100000;
              final_trial <= 1'b0;
              coarse      <= 6'b100000;
              fine        <= 10'(FINE_START);
              cycles      <= '0;
              phase       <= SETTLE;
            end
          end

          // New code in place, then one restart pulse
          SETTLE: begin
            cycles <= cycles + 11'd1;
            if (11'(band_settle) <= cycles + 11'd1) begin
              div_restart <= 1'b1;
              cycles      <= '0;
              phase       <= MEASURE;
            end
          end

          // cycles counts edges after the one that raised div_restart
          MEASURE: begin
            cycles <= cycles + 11'd1;
            if (cycles + 11'd1 == 11'(band_first))
              first_position <= position;

            if (cycles + 11'd1 >= second_at && cycles + 11'd1 > 11'(band_first)) begin
              cycles <= '0;
              phase  <= SETTLE;

              if (!final_trial) begin
                if (slow)
                  result <= coarse;
                bit_mask <= bit_mask >> 1;

                if (bit_mask[0]) begin
                  // The slower band of the last pair, half a band higher
                  if ((slow ? coarse : result) == 6'd63) begin
                    band  <= 6'd63;
                    done  <= 1'b1;
                    phase <= IDLE;
                  end else begin
                    final_trial <= 1'b1;
                    coarse      <= slow ? coarse : result;
                    fine        <= (11'(FINE_START) + 11'(band_half) > 11'd1023)
                                 ? 10'd1023 : 10'(FINE_START + band_half);
                  end
                end else begin
                  coarse <= (slow ? coarse : result) | (bit_mask >> 1);
                end
              end else begin
                band  <= slow ? coarse + 6'd1 : coarse;
                fine  <= 10'(FINE_START);
                done  <= 1'b1;
                phase <= IDLE;
              end
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

  assign busy = (phase != IDLE);

endmodule
