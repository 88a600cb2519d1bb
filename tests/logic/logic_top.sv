// ------------------------------------------------------------------------------
// logic_top.sv    Logic under test with the CKR select mux
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module logic_top (
  input  logic        reference,
  input  logic        retimed,
  input  logic        fb,
  input  logic        rst_n,
  input  logic [39:0] tdc_word,
  input  logic        tdc_sign,
  input  logic        tdc_done,
  input  logic        comp,
  input  logic        reg_we,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [47:0] outputs,
  output logic        ckr
);

  logic [5:0]  coarse;
  logic [30:0] fine_t;
  logic [4:0]  fine_b;
  logic [2:0]  bias;
  logic [9:0]  res;
  logic [1:0]  tdc_sel, dither;
  logic        tdc_clr, div_restart, pd_rst, ckr_sel, locked, pd_low, cal_fail, dco_dead;
  logic [9:0]  fine;

  // The retimer's output mux, as the analog side has it
  assign ckr = ckr_sel ? retimed : reference;

  osarq_logic u_logic (
    .ckr, .rst_n, .tdc_word, .tdc_sign, .tdc_done, .comp,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .coarse, .fine_t, .fine_b, .bias, .res,
    .tdc_sel, .dither, .tdc_clr, .div_restart, .pd_rst, .ckr_sel, .locked,
    .\ref (reference), .fb, .pd_low, .cal_fail, .dco_dead
  );

  // Fine code as the DCO array sees it
  always_comb begin
    fine = 10'(fine_b);
    for (int k = 0; k < 31; k++)
      fine += fine_t[k] ? 10'd32 : 10'd0;
  end

  assign outputs = {ckr, tdc_clr, dco_dead, cal_fail, locked, ckr_sel, pd_low, pd_rst, div_restart,
                    dither, tdc_sel, res, bias, fine, coarse};

endmodule
