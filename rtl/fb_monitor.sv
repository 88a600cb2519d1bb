// ------------------------------------------------------------------------------
// fb_monitor.sv    REF-clocked FB activity monitor for the CKR select
// ------------------------------------------------------------------------------

module fb_monitor #(
  parameter int RUN_CYCLES  = 16,
  parameter int STOP_CYCLES = 4
) (
  input  logic \ref ,
  input  logic fb,
  input  logic ckr,
  input  logic rst_n,

  output logic fb_running,
  output logic running_sync
);

  // ----------------------------------------------------------------------------
  // FB edge counter
  // ----------------------------------------------------------------------------

  logic [2:0] fb_gray;
  logic [2:0] fb_binary;

  assign fb_binary = {fb_gray[2], fb_gray[2] ^ fb_gray[1], fb_gray[2] ^ fb_gray[1] ^ fb_gray[0]};

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n)
      fb_gray <= 3'b000;
    else
      fb_gray <= (fb_binary + 3'd1) ^ ((fb_binary + 3'd1) >> 1);
  end

  // ----------------------------------------------------------------------------
  // REF domain
  // ----------------------------------------------------------------------------

  // FB runs at the REF rate and locks to REF's rising edge, so a sample of its
  // edges on that edge could alias to no change. The Gray count is sampled on
  // the falling edge and compared with the sample STOP_CYCLES earlier, which
  // differs by three to five while FB runs near 125 MHz.
  logic [2:0] gray_meta, gray_sync;
  logic [2:0] history [STOP_CYCLES];
  logic       stopped;
  logic [$clog2(RUN_CYCLES+1)-1:0] run_count;

  always_ff @(negedge \ref or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= 3'b000;
      gray_sync <= 3'b000;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end
  end

  assign stopped = (gray_sync == history[STOP_CYCLES-1]);

  // fb_running is launched by the REF rising edge, as the CKR switch requires,
  // and falls without waiting for CKR.
  always_ff @(posedge \ref or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < STOP_CYCLES; i++)
        history[i] <= 3'b000;
      run_count  <= '0;
      fb_running <= 1'b0;
    end else begin
      history[0] <= gray_sync;
      for (int i = 1; i < STOP_CYCLES; i++)
        history[i] <= history[i-1];

      if (stopped) begin
        run_count  <= '0;
        fb_running <= 1'b0;
      end else if (run_count < RUN_CYCLES - 1) begin
        run_count <= run_count + 1'b1;
      end else begin
        fb_running <= 1'b1;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // CKR domain
  // ----------------------------------------------------------------------------

  logic running_meta;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      running_meta <= 1'b0;
      running_sync <= 1'b0;
    end else begin
      running_meta <= fb_running;
      running_sync <= running_meta;
    end
  end

endmodule
