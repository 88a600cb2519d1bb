// ------------------------------------------------------------------------------
// lock_detect.sv    Phase error window counters for settle, lock and loss
// ------------------------------------------------------------------------------

module lock_detect #(
  parameter int ERROR_W = 11
) (
  input  logic                      clk,
  input  logic                      rst_n,

  input  logic                      enable,
  input  logic signed [ERROR_W-1:0] error,

  input  logic [7:0]                settle_cycles,
  input  logic [7:0]                lock_cycles,
  input  logic [10:0]               lock_window,
  input  logic [7:0]                loss_cycles,
  input  logic [10:0]               loss_window,

  output logic                      settled,
  output logic                      in_lock,
  output logic                      loss
);

  // ----------------------------------------------------------------------------
  // Error magnitude
  // ----------------------------------------------------------------------------

  logic [ERROR_W-1:0] magnitude;
  logic               magnitude_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      magnitude       <= '0;
      magnitude_valid <= 1'b0;
    end else begin
      magnitude       <= error[ERROR_W-1] ? ERROR_W'(-error) : ERROR_W'(error);
      magnitude_valid <= enable;
    end
  end

  // ----------------------------------------------------------------------------
  // Run counters
  // ----------------------------------------------------------------------------

  logic [7:0] in_window_run, over_window_run;
  logic       in_window, over_window;

  assign in_window   = magnitude_valid && (11'(magnitude) < lock_window);
  assign over_window = magnitude_valid && (11'(magnitude) > loss_window);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_window_run   <= '0;
      over_window_run <= '0;
    end else if (!enable) begin
      in_window_run   <= '0;
      over_window_run <= '0;
    end else begin
      if (!in_window)
        in_window_run <= '0;
      else if (in_window_run != 8'hFF)
        in_window_run <= in_window_run + 8'd1;

      if (!over_window)
        over_window_run <= '0;
      else if (over_window_run != 8'hFF)
        over_window_run <= over_window_run + 8'd1;
    end
  end

  assign settled = enable && (in_window_run >= settle_cycles);
  assign in_lock = enable && (in_window_run >= lock_cycles);
  assign loss    = enable && (over_window_run >= loss_cycles);

endmodule
