// ------------------------------------------------------------------------------
// regs.sv    Control, code, loop and status registers
// ------------------------------------------------------------------------------

module regs #(
  parameter int COUNT_W         = 6,
  parameter int COARSE_RESET    = 32,
  parameter int FINE_RESET      = 512,
  parameter int BIAS_RESET      = 7,
  parameter int RES_RESET       = 1023,
  parameter int ZERO_RESET      = 320,
  parameter int PERIOD_RESET    = 500,
  parameter int GAIN_RESET      = 5000,
  parameter int ALPHA_RESET     = 4,
  parameter int RHO_MULT_RESET  = 3,
  parameter int RHO_SHIFT_RESET = 13
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               reg_we,
  input  logic [5:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,

  output logic               loop_en,
  output logic               dither_en,
  output logic [1:0]         tdc_sel,
  output logic               ckr_sel,
  output logic               div_restart,
  output logic               pd_rst,
  output logic               tdc_clr,
  output logic               lock_flag,

  output logic [5:0]         coarse,
  output logic [9:0]         fine,
  output logic [2:0]         bias,
  output logic [9:0]         res,

  output logic [9:0]         zero,
  output logic [15:0]        period,
  output logic [15:0]        gain,
  output logic [3:0]         alpha_shift,
  output logic [3:0]         rho_mult,
  output logic [4:0]         rho_shift,
  output logic               coefficient_write,

  input  logic               sat_low,
  input  logic               sat_high,
  input  logic               k_busy,
  input  logic               rail_low,
  input  logic               rail_high,
  input  logic               comp_sync,
  input  logic               done_sync,
  input  logic [17:0]        k_gain,
  input  logic [9:0]         fine_code,
  input  logic [COUNT_W-1:0] count,
  input  logic [10:0]        error
);

  // ----------------------------------------------------------------------------
  // Address map
  // ----------------------------------------------------------------------------

  localparam logic [5:0] ADDR_CONTROL = 6'h00;
  localparam logic [5:0] ADDR_COARSE  = 6'h01;
  localparam logic [5:0] ADDR_FINE    = 6'h02;
  localparam logic [5:0] ADDR_BIAS    = 6'h03;
  localparam logic [5:0] ADDR_RES     = 6'h04;
  localparam logic [5:0] ADDR_ZERO    = 6'h05;
  localparam logic [5:0] ADDR_PERIOD  = 6'h06;
  localparam logic [5:0] ADDR_GAIN    = 6'h07;
  localparam logic [5:0] ADDR_ALPHA   = 6'h08;
  localparam logic [5:0] ADDR_RHO     = 6'h09;
  localparam logic [5:0] ADDR_STATUS  = 6'h0A;
  localparam logic [5:0] ADDR_K       = 6'h0B;
  localparam logic [5:0] ADDR_CODE    = 6'h0C;
  localparam logic [5:0] ADDR_COUNT   = 6'h0D;
  localparam logic [5:0] ADDR_ERROR   = 6'h0E;

  // ----------------------------------------------------------------------------
  // Write port
  // ----------------------------------------------------------------------------

  logic [8:0] control;

  assign loop_en     = control[0];
  assign dither_en   = control[1];
  assign tdc_sel     = control[3:2];
  assign ckr_sel     = control[4];
  assign div_restart = control[5];
  assign pd_rst      = control[6];
  assign tdc_clr     = control[7];
  assign lock_flag   = control[8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control           <= '0;
      coarse            <= 6'(COARSE_RESET);
      fine              <= 10'(FINE_RESET);
      bias              <= 3'(BIAS_RESET);
      res               <= 10'(RES_RESET);
      zero              <= 10'(ZERO_RESET);
      period            <= 16'(PERIOD_RESET);
      gain              <= 16'(GAIN_RESET);
      alpha_shift       <= 4'(ALPHA_RESET);
      rho_mult          <= 4'(RHO_MULT_RESET);
      rho_shift         <= 5'(RHO_SHIFT_RESET);
      coefficient_write <= 1'b0;
    end else begin
      coefficient_write <= reg_we && (reg_addr == ADDR_PERIOD || reg_addr == ADDR_GAIN
                                      || reg_addr == ADDR_ZERO);

      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: control     <= reg_wdata[8:0];
          ADDR_COARSE:  coarse      <= reg_wdata[5:0];
          ADDR_FINE:    fine        <= reg_wdata[9:0];
          ADDR_BIAS:    bias        <= reg_wdata[2:0];
          ADDR_RES:     res         <= reg_wdata[9:0];
          ADDR_ZERO:    zero        <= reg_wdata[9:0];
          ADDR_PERIOD:  period      <= reg_wdata;
          ADDR_GAIN:    gain        <= reg_wdata;
          ADDR_ALPHA:   alpha_shift <= reg_wdata[3:0];
          ADDR_RHO: begin
            rho_mult  <= reg_wdata[3:0];
            rho_shift <= reg_wdata[12:8];
          end
          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Read port
  // ----------------------------------------------------------------------------

  logic [15:0] status;

  assign status = {8'b0, lock_flag, done_sync, comp_sync, rail_high, rail_low,
                   k_busy, sat_high, sat_low};

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {7'b0, control};
      ADDR_COARSE:  reg_rdata = {10'b0, coarse};
      ADDR_FINE:    reg_rdata = {6'b0, fine};
      ADDR_BIAS:    reg_rdata = {13'b0, bias};
      ADDR_RES:     reg_rdata = {6'b0, res};
      ADDR_ZERO:    reg_rdata = {6'b0, zero};
      ADDR_PERIOD:  reg_rdata = period;
      ADDR_GAIN:    reg_rdata = gain;
      ADDR_ALPHA:   reg_rdata = {12'b0, alpha_shift};
      ADDR_RHO:     reg_rdata = {3'b0, rho_shift, 4'b0, rho_mult};
      ADDR_STATUS:  reg_rdata = status;
      ADDR_K:       reg_rdata = 16'(k_gain[17:4]);
      ADDR_CODE:    reg_rdata = {6'b0, fine_code};
      ADDR_COUNT:   reg_rdata = 16'(count);
      ADDR_ERROR:   reg_rdata = {{5{error[10]}}, error};
      default:      reg_rdata = 16'h0000;
    endcase
  end

endmodule
