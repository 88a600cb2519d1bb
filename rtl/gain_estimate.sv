// ------------------------------------------------------------------------------
// gain_estimate.sv    Fine gain from the open-loop phase slope
// ------------------------------------------------------------------------------

module gain_estimate #(
  parameter int COUNT_W = 6
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               clear,
  input  logic               start,

  input  logic [COUNT_W-1:0] count,
  input  logic               saturated,
  input  logic [9:0]         fine_code,
  input  logic [15:0]        period,

  input  logic [7:0]         gain_step,
  input  logic [7:0]         gain_half,
  input  logic [5:0]         gain_window,
  input  logic [5:0]         gain_guard,

  output logic               busy,
  output logic               measuring,
  output logic               open,
  output logic [9:0]         code,
  output logic               done,
  output logic               valid,
  output logic [15:0]        gain,
  output logic signed [15:0] slope_sum
);

  // ----------------------------------------------------------------------------
  // Formats
  // ----------------------------------------------------------------------------

  // slope_sum    count sums, early window less late window of the raised half
  //              plus late less early of the lowered half, in TDC steps
  // numerator    step x window x spacing x period, period with 4 fractional bits
  // gain         numerator / (8 x slope_sum), fine codes per DCO period
  localparam int NUM_W = 32;
  localparam int DEN_W = 17;

  typedef enum logic [3:0] {
    IDLE,
    AVERAGE,
    RAISED,
    LOWERED,
    CLOSE,
    MULTIPLY,
    DIVIDE,
    FINISH
  } phase_t;

  phase_t           phase;
  logic [7:0]       cycles;
  logic [13:0]      code_sum;
  logic [9:0]       centre;
  logic             saturation_seen;
  logic             in_early, in_late;
  logic signed [8:0] spacing;
  logic             windows_ok;

  assign spacing    = $signed({1'b0, gain_half}) - $signed(9'(gain_window)) - $signed(9'(gain_guard));
  // Each window must hold whole periods of the four-cycle dither count
  assign windows_ok = (spacing > 0) && (gain_window != '0) && (gain_window[1:0] == 2'b00);
  assign in_early   = ({1'b0, cycles} >= 9'(gain_guard))
                   && ({1'b0, cycles} < 9'(gain_guard) + 9'(gain_window));
  assign in_late    = ({1'b0, cycles} + 9'(gain_window) >= {1'b0, gain_half});

  // ----------------------------------------------------------------------------
  // Arithmetic registers
  // ----------------------------------------------------------------------------

  logic [NUM_W-1:0] multiplicand, product, dividend;
  logic [15:0]      multiplier;
  logic [1:0]       factor;
  logic [DEN_W-1:0] divisor, remainder;
  logic [DEN_W:0]   trial;
  logic [5:0]       steps;
  logic [15:0]      quotient;
  logic             overflow;

  assign trial = {remainder, dividend[NUM_W-1]};

  logic [10:0] average;

  assign average = 11'((code_sum + 14'(fine_code) + 14'd8) >> 4);

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= IDLE;
      cycles          <= '0;
      code_sum        <= '0;
      centre          <= '0;
      code            <= 10'd512;
      open            <= 1'b0;
      saturation_seen <= 1'b0;
      slope_sum       <= '0;
      multiplicand    <= '0;
      multiplier      <= '0;
      product         <= '0;
      factor          <= '0;
      dividend        <= '0;
      divisor         <= '0;
      remainder       <= '0;
      steps           <= '0;
      quotient        <= '0;
      overflow        <= 1'b0;
      done            <= 1'b0;
      valid           <= 1'b0;
      gain            <= '0;
    end else begin
      done <= 1'b0;

      if (clear) begin
        phase <= IDLE;
        open  <= 1'b0;
      end else begin
        case (phase)
          IDLE: begin
            if (start) begin
              cycles          <= '0;
              code_sum        <= '0;
              saturation_seen <= 1'b0;
              slope_sum       <= '0;
              phase           <= AVERAGE;
            end
          end

          // Loop still closed, centre code from 16 cycles of the fine code
          AVERAGE: begin
            code_sum <= code_sum + 14'(fine_code);
            cycles   <= cycles + 8'd1;
            if (cycles == 8'd15) begin
              centre <= 10'(average);
              cycles <= '0;
              if (!windows_ok || average < 11'(gain_step)
                  || average + 11'(gain_step) > 11'd1023) begin
                valid <= 1'b0;
                done  <= 1'b1;
                phase <= IDLE;
              end else begin
                code  <= 10'(average) + 10'(gain_step);
                open  <= 1'b1;
                phase <= RAISED;
              end
            end
          end

          // Phase falls while raised and rises while lowered
          RAISED: begin
            cycles <= cycles + 8'd1;
            if (in_early || in_late)
              saturation_seen <= saturation_seen || saturated;
            if (in_early && !in_late)
              slope_sum <= slope_sum + 16'(count);
            else if (in_late && !in_early)
              slope_sum <= slope_sum - 16'(count);
            if ({1'b0, cycles} + 9'd1 >= {1'b0, gain_half}) begin
              cycles <= '0;
              code   <= centre - 10'(gain_step);
              phase  <= LOWERED;
            end
          end

          LOWERED: begin
            cycles <= cycles + 8'd1;
            if (in_early || in_late)
              saturation_seen <= saturation_seen || saturated;
            if (in_early && !in_late)
              slope_sum <= slope_sum - 16'(count);
            else if (in_late && !in_early)
              slope_sum <= slope_sum + 16'(count);
            if ({1'b0, cycles} + 9'd1 >= {1'b0, gain_half}) begin
              cycles <= '0;
              code   <= centre;
              open   <= 1'b0;
              phase  <= CLOSE;
            end
          end

          // Loop closed again from the centre code, then the arithmetic
          CLOSE: begin
            if (saturation_seen || slope_sum <= 0 || period > 16'd1023) begin
              valid <= 1'b0;
              done  <= 1'b1;
              phase <= IDLE;
            end else begin
              multiplicand <= NUM_W'(gain_step);
              multiplier   <= 16'(gain_window);
              product      <= '0;
              factor       <= 2'd0;
              phase        <= MULTIPLY;
            end
          end

          // Shift and add, one factor after the other
          MULTIPLY: begin
            if (multiplier != '0) begin
              if (multiplier[0])
                product <= product + multiplicand;
              multiplicand <= multiplicand << 1;
              multiplier   <= multiplier >> 1;
            end else if (factor != 2'd2) begin
              multiplicand <= product;
              multiplier   <= (factor == 2'd0) ? 16'(spacing) : period;
              product      <= '0;
              factor       <= factor + 2'd1;
            end else begin
              dividend  <= product;
              divisor   <= DEN_W'({slope_sum, 3'b000});
              remainder <= '0;
              quotient  <= '0;
              overflow  <= 1'b0;
              steps     <= 6'(NUM_W);
              phase     <= DIVIDE;
            end
          end

          // Restoring division, one bit a cycle
          DIVIDE: begin
            dividend <= dividend << 1;
            steps    <= steps - 6'd1;
            if (trial >= {1'b0, divisor}) begin
              remainder <= DEN_W'(trial - {1'b0, divisor});
              quotient  <= {quotient[14:0], 1'b1};
              overflow  <= overflow || quotient[15];
            end else begin
              remainder <= trial[DEN_W-1:0];
              quotient  <= {quotient[14:0], 1'b0};
              overflow  <= overflow || quotient[15];
            end
            if (steps == 6'd1)
              phase <= FINISH;
          end

          FINISH: begin
            valid <= !overflow && (quotient != '0);
            gain  <= quotient;
            done  <= 1'b1;
            phase <= IDLE;
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

  assign busy      = (phase != IDLE);
  assign measuring = (phase == AVERAGE || phase == RAISED || phase == LOWERED);

endmodule
