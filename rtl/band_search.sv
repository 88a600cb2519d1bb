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
  input  logic [7:0]         band_skip,

  output logic [5:0]         coarse,
  output logic [9:0]         fine,
  output logic               div_restart,
  output logic               busy,
  output logic               done,
  output logic [5:0]         band
);

  // ----------------------------------------------------------------------------
  // Search
  // ----------------------------------------------------------------------------

  // The divider restart leaves FB 0.5 to 2 ns late, beyond the late end of the
  // TDC span, and a trial band near the target would take hundreds of cycles
  // to drift into the span. Each trial therefore runs one band higher with
  // the fine code at full scale (PULL) until a reading falls inside the span,
  // and only then returns to its own codes to measure the drift (MEASURE).
  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    PULL,
    MEASURE,
    HOLD
  } phase_t;

  localparam logic [1:0] RETRY_LIMIT = 2'd3;

  phase_t             phase;
  logic [10:0]        cycles;
  logic [5:0]         result;
  logic [5:0]         bit_mask;
  logic [5:0]         trial;
  logic               final_trial;
  logic [1:0]         retries;
  logic [COUNT_W-1:0] first_count;
  logic [10:0]        reading_end;
  logic [10:0]        skip_end;
  logic [9:0]         raised_fine;

  assign reading_end = 11'(band_first) + 11'(band_span);
  assign skip_end    = 11'(band_first) + 11'(band_skip);
  assign raised_fine = (11'(FINE_START) + 11'(band_half) > 11'd1023)
                     ? 10'd1023 : 10'(FINE_START + band_half);

  // Decision rules
  logic decide, slow, entered;

  always_comb begin
    decide  = 1'b0;
    slow    = 1'b0;
    entered = 1'b0;

    case (phase)
      // An early word in the first band_skip readings means the phase crossed
      // the whole span between two readings, far faster than the pull alone
      // can move it. Later, no fast trial is still pulling, so an early word
      // is a slow trial whose lag has reached a whole reference period, where
      // the PFD slips a cycle. A phase still late after band_span readings
      // means a band at least as fast as the target would have reached the
      // span, so the trial is slow.
      PULL: begin
        if (cycles + 11'd1 >= 11'(band_first)) begin
          if (!saturated)
            entered = 1'b1;
          else if (!late) begin
            decide = 1'b1;
            slow   = (cycles + 11'd1 >= skip_end);
          end else if (cycles + 11'd1 >= reading_end) begin
            decide = 1'b1;
            slow   = 1'b1;
          end
        end
      end

      // The side on which the phase first leaves the span decides, because a
      // slip or a wrap after that can bring it back from either end. A phase
      // that stays inside is judged by its drift between the two readings.
      MEASURE: begin
        if (saturated) begin
          decide = 1'b1;
          slow   = late;
        end else if (cycles + 11'd1 >= reading_end && cycles + 11'd1 > 11'(band_first)) begin
          decide = 1'b1;
          slow   = (count > first_count);
        end
      end

      default: ;
    endcase
  end

  // Next trial band
  logic [5:0] kept, next_trial;

  assign kept       = slow ? trial : result;
  assign next_trial = bit_mask[0] ? kept : kept | (bit_mask >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      cycles         <= '0;
      result         <= '0;
      bit_mask       <= '0;
      trial          <= 6'd32;
      final_trial    <= 1'b0;
      retries        <= '0;
      first_count    <= '0;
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
              trial       <= 6'b100000;
              final_trial <= 1'b0;
              retries     <= '0;
              coarse      <= 6'b100001;
              fine        <= 10'd1023;
              cycles      <= '0;
              phase       <= SETTLE;
            end
          end

          // Pull codes in place, then one restart pulse
          SETTLE: begin
            cycles <= cycles + 11'd1;
            if (11'(band_settle) <= cycles + 11'd1) begin
              div_restart <= 1'b1;
              cycles      <= '0;
              phase       <= PULL;
            end
          end

          // cycles counts edges after the one that raised div_restart
          PULL: begin
            cycles <= cycles + 11'd1;
            if (entered) begin
              coarse <= trial;
              fine   <= final_trial ? raised_fine : 10'(FINE_START);
              cycles <= '0;
              phase  <= MEASURE;
            end
          end

          // Band 63 has no faster neighbour to retry against
          HOLD: begin
            if (start) begin
              if (trial == 6'd63) begin
                coarse <= 6'd63;
                done   <= 1'b1;
                phase  <= IDLE;
              end else begin
                coarse <= trial + 6'd1;
                fine   <= 10'd1023;
                cycles <= '0;
                phase  <= SETTLE;
              end
            end
          end

          // cycles counts edges after the one that restored the trial codes
          MEASURE: begin
            cycles <= cycles + 11'd1;
            if (cycles + 11'd1 == 11'(band_first))
              first_count <= count;
          end

          default: phase <= IDLE;
        endcase

        // Decision
        if (decide) begin
          cycles <= '0;
          phase  <= SETTLE;

          if (!final_trial) begin
            if (slow)
              result <= trial;
            bit_mask <= bit_mask >> 1;
            trial    <= next_trial;
            coarse   <= (next_trial == 6'd63) ? 6'd63 : next_trial + 6'd1;
            fine     <= 10'd1023;

            // The slower band of the last pair is reported and held while the
            // amplitude is calibrated there. Its retry half a band higher then
            // runs at those codes, because the codes of the start band can
            // move a distant band by about one band step.
            if (bit_mask[0]) begin
              final_trial <= 1'b1;
              band        <= kept;
              fine        <= 10'(FINE_START);
              done        <= 1'b1;
              phase       <= HOLD;
            end
          end else if (slow && trial <= 6'd61 && retries != RETRY_LIMIT) begin
            // The search ran at the codes of the start band's calibration,
            // which can leave a distant target more than a band above the
            // kept one. A slow retry therefore retries the next band up.
            trial   <= trial + 6'd1;
            retries <= retries + 2'd1;
            coarse  <= trial + 6'd2;
            fine    <= 10'd1023;
          end else begin
            band   <= slow ? trial + 6'd1 : trial;
            coarse <= slow ? trial + 6'd1 : trial;
            fine   <= 10'(FINE_START);
            done   <= 1'b1;
            phase  <= IDLE;
          end
        end
      end
    end
  end

  assign busy = (phase != IDLE);

endmodule
