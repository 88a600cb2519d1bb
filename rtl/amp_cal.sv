// ------------------------------------------------------------------------------
// amp_cal.sv    DCO bias search, resistor SAR and dead-tank check
// ------------------------------------------------------------------------------

module amp_cal #(
  parameter int BIAS_START  = 7,
  parameter int RES_START   = 1023,
  parameter int RES_STEP1   = 840,
  parameter int KICK_CYCLES = 3
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       clear,
  input  logic       start,
  input  logic       check,
  input  logic       comp_sync,

  input  logic [7:0] reset_cycles,
  input  logic [7:0] amp_wait,
  input  logic [3:0] amp_reads,
  input  logic [7:0] low_wait,

  output logic [2:0] bias,
  output logic [9:0] res,
  output logic       pd_rst,
  output logic       pd_low,
  output logic       busy,
  output logic       done,
  output logic       fail_bias,
  output logic       fail_rail,
  output logic       dead,
  output logic       alive
);

  // ----------------------------------------------------------------------------
  // Trial phases
  // ----------------------------------------------------------------------------

  typedef enum logic [2:0] {
    IDLE,
    RESET,
    WAIT,
    READ,
    LOW_WAIT,
    DECIDE
  } phase_t;

  typedef enum logic [1:0] {
    SEARCH_BIAS,
    SEARCH_RES,
    CHECK_ONLY
  } mode_t;

  phase_t     phase;
  mode_t      mode;
  logic [7:0] cycles;
  logic [3:0] ones;
  logic [9:0] bit_weight;
  logic       above, above_next, dead_read;
  logic [3:0] ones_next;
  logic [9:0] res_kept;
  logic [2:0] bias_code;
  logic [2:0] bias_low, bias_high;      // bias search bounds; bias_high is above
  logic [2:0] low_next, high_next;
  logic       bias_first;
  logic [9:0] res_code, res_trial;
  logic       kick, last_trial;

  // A phase lasts its register's number of cycles, and at least one.
  function automatic logic phase_end(input logic [7:0] counted, input logic [7:0] limit);
    return ({1'b0, counted} + 9'd1 >= {1'b0, limit});
  endfunction

  assign ones_next  = ones + 4'(comp_sync);
  assign above      = ({ones, 1'b0} > {1'b0, amp_reads});
  assign above_next = ({ones_next, 1'b0} > {1'b0, amp_reads});
  assign res_kept   = above ? res_code - bit_weight : res_code;
  assign last_trial = (mode == SEARCH_RES) && bit_weight[0];

  // Step 1 is a binary search for the lowest bias code whose swing is above
  // the target, between bias_low and bias_high, which the start trial at
  // BIAS_START has shown above: three trials where a walk down takes up to
  // seven. A trial above lowers the upper bound to its code, a trial below
  // (or with the tank stopped) raises the lower bound past it.
  assign high_next  = (above && !bias_first) ? bias_code : bias_high;
  assign low_next   = (!above && !bias_first) ? bias_code + 3'd1 : bias_low;

  // vpk starts each trial from 0, so a vote above the target proves the tank
  // running and its low-threshold read is skipped. ones is stale in a check.
  assign dead_read  = (mode == CHECK_ONLY || !above) && !comp_sync;

  // Step 1 runs at RES_STEP1, because at RES_START the tank is voltage
  // limited at every live bias. res_code holds RES_START meanwhile, so the
  // outputs idle at the start codes, also after a failed step 1.
  assign res_trial = (mode == SEARCH_BIAS && phase != IDLE) ? 10'(RES_STEP1) : res_code;

  // A class-C tank that a weak trial code stopped need not restart at the
  // next, stronger code, so the trial after a dead read opens with the
  // start-up codes for KICK_CYCLES of its detector reset.
  assign bias = kick ? 3'(BIAS_START) : bias_code;
  assign res  = kick ? 10'(RES_START) : res_trial;

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      mode       <= SEARCH_BIAS;
      cycles     <= '0;
      ones       <= '0;
      bit_weight <= '0;
      bias_code  <= 3'(BIAS_START);
      bias_low   <= 3'd0;
      bias_high  <= 3'(BIAS_START);
      bias_first <= 1'b1;
      res_code   <= 10'(RES_START);
      kick       <= 1'b0;
      pd_rst     <= 1'b0;
      pd_low     <= 1'b0;
      done       <= 1'b0;
      fail_bias  <= 1'b0;
      fail_rail  <= 1'b0;
      dead       <= 1'b0;
      alive      <= 1'b0;
    end else begin
      done  <= 1'b0;
      dead  <= 1'b0;
      alive <= 1'b0;

      if (clear) begin
        phase     <= IDLE;
        bias_code <= 3'(BIAS_START);
        res_code  <= 10'(RES_START);
        kick      <= 1'b0;
        pd_rst    <= 1'b0;
        pd_low    <= 1'b0;
      end else begin
        case (phase)
          IDLE: begin
            if (start) begin
              mode       <= SEARCH_BIAS;
              bias_code  <= 3'(BIAS_START);
              bias_low   <= 3'd0;
              bias_high  <= 3'(BIAS_START);
              bias_first <= 1'b1;
              res_code   <= 10'(RES_START);
              kick       <= 1'b0;
              fail_bias  <= 1'b0;
              fail_rail  <= 1'b0;
              phase      <= RESET;
              pd_rst     <= 1'b1;
              pd_low     <= 1'b0;
              cycles     <= '0;
            end else if (check) begin
              // A reset here would load the running tank, so the check only
              // lowers the threshold and lets a dead tank's vpk bleed below it.
              mode   <= CHECK_ONLY;
              phase  <= LOW_WAIT;
              pd_low <= 1'b1;
              cycles <= '0;
            end
          end

          RESET: begin
            cycles <= cycles + 8'd1;
            if (phase_end(cycles, 8'(KICK_CYCLES)))
              kick <= 1'b0;
            if (phase_end(cycles, reset_cycles)) begin
              pd_rst <= 1'b0;
              phase  <= WAIT;
              cycles <= '0;
            end
          end

          WAIT: begin
            cycles <= cycles + 8'd1;
            ones   <= '0;
            if (phase_end(cycles, amp_wait)) begin
              cycles <= '0;
              phase  <= READ;
            end
          end

          READ: begin
            cycles <= cycles + 8'd1;
            ones   <= ones_next;
            if (phase_end(cycles, 8'(amp_reads))) begin
              pd_low <= !above_next;
              cycles <= '0;
              if (above_next)
                phase <= DECIDE;
              else
                phase <= LOW_WAIT;
            end
          end

          // A trial reset vpk at its start, so only the threshold has to
          // settle and amp_wait covers it. A running check waits low_wait for
          // a dead tank's vpk to bleed as well.
          LOW_WAIT: begin
            cycles <= cycles + 8'd1;
            if (phase_end(cycles, (mode == CHECK_ONLY) ? low_wait : amp_wait)) begin
              phase  <= DECIDE;
              cycles <= '0;
            end
          end

          // Low-threshold read after a vote below, then the next trial's codes
          // or the end. Inside a search a stopped tank counts as below; only a
          // dead read in the start trial or at the code the SAR keeps ends the
          // calibration.
          DECIDE: begin
            cycles <= '0;
            pd_low <= 1'b0;
            if (mode == CHECK_ONLY) begin
              dead  <= dead_read;
              alive <= !dead_read;
              phase <= IDLE;
            end else if (dead_read && (last_trial || (mode == SEARCH_BIAS && bias_first))) begin
              dead  <= 1'b1;
              phase <= IDLE;
            end else begin
              alive  <= !dead_read;
              kick   <= dead_read;
              pd_rst <= 1'b1;
              phase  <= RESET;

              if (mode == SEARCH_BIAS) begin
                bias_first <= 1'b0;
                bias_low   <= low_next;
                bias_high  <= high_next;
                if (!above && bias_first) begin
                  fail_bias <= 1'b1;
                  done      <= 1'b1;
                  pd_rst    <= 1'b0;
                  phase     <= IDLE;
                end else if (low_next < high_next) begin
                  bias_code <= 3'(({1'b0, low_next} + {1'b0, high_next}) >> 1);
                end else begin
                  bias_code  <= high_next;
                  mode       <= SEARCH_RES;
                  res_code   <= 10'd512;
                  bit_weight <= 10'd512;
                end
              end else begin
                bit_weight <= bit_weight >> 1;
                if (last_trial) begin
                  res_code  <= res_kept;
                  fail_rail <= (res_kept == 10'd0) || (res_kept == 10'd1023);
                  done      <= 1'b1;
                  pd_rst    <= 1'b0;
                  phase     <= IDLE;
                end else begin
                  res_code <= res_kept + (bit_weight >> 1);
                end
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
