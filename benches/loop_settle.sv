// ------------------------------------------------------------------------------
// loop_settle.sv    Logic with behavioural DCO and dividers, for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

// Ports split at 32 bits for the Icarus shim. ngspice lists them MSB first:
//   inputs   ref tdc_done tdc_sign word[TDC_BITS-1:0]
//   outputs  fbr fbr2 tdc_sel[1:0] dither[1:0] tdc_clr
module loop_settle #(
  parameter int TDC_BITS = 40
) (
  input  logic [31:0]          in_hi,
  input  logic [TDC_BITS-30:0] in_lo,
  output logic [6:0]           out_lo
);

  logic                ref_clk, tdc_done, tdc_sign;
  logic [TDC_BITS-1:0] tdc_word;

  assign {ref_clk, tdc_done, tdc_sign, tdc_word} = {in_hi, in_lo};

  // ----------------------------------------------------------------------------
  // Oscillator, dividers, retimer
  // ----------------------------------------------------------------------------

  logic        ck0, ck90, fbr, fbr2, ckr;
  logic [31:0] logic_hi, logic_lo;
  logic [63:0] outputs;

  // coarse 63:58, fine_t 57:27, fine_b 26:22, bias 21:19, res 18:9,
  // tdc_sel 8:7, dither 6:5, tdc_clr 4, div_restart 3, pd_rst 2, ckr_sel 1, locked 0
  assign outputs = {logic_hi, logic_lo};
  wire [30:0] fine_t = outputs[57:27];
  wire [4:0]  fine_b = outputs[26:22];

  dco_behavioural u_dco (
    .ref_clk (ref_clk), .fine_t (fine_t), .fine_b (fine_b),
    .ck0 (ck0), .ck90 (ck90), .fbr (fbr), .fbr2 (fbr2), .ckr (ckr)
  );

  // ----------------------------------------------------------------------------
  // Logic
  // ----------------------------------------------------------------------------

  logic_cosim #(.TDC_BITS(TDC_BITS)) u_logic (
    .in_hi ({ckr, tdc_done, tdc_sign, 1'b0, tdc_word[TDC_BITS-1 -: 28]}),
    .in_lo (tdc_word[TDC_BITS-29:0]),
    .out_hi (logic_hi),
    .out_lo (logic_lo)
  );

  assign out_lo = {fbr, fbr2, outputs[8:7], outputs[6:5], outputs[4]};

endmodule
