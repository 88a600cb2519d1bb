# Logic cosim: ports wider than 32 bits

## What failed

A d_cosim instance of an Icarus module with a 40-bit input port never
finished. ngspice 45 printed the operating point and then made no progress
until it was stopped after 60 s. The same module with the port split into 32
and 12 bits ran a 4 ns transient in under a second, with every input bit in
the expected place.

## Cause

The Icarus shim of d_cosim keeps each port's value in one 32-bit VPI vector
word and builds its bit masks from a 32-bit integer, so a wider port is not
handled.

## Fix

The wrapper `logic_cosim` keeps the single input vector and the single output
vector on the ngspice side, but splits each into two Verilog ports of at most
32 bits (in_hi, in_lo, out_hi, out_lo). The shim concatenates ports in
declaration order, MSB first, so the node lists in the deck are unchanged:

- inputs: ckr tdc_done tdc_sign comp word39 ... word0
- outputs: coarse5 ... coarse0 fine_t30 ... fine_t0 fine_b4 ... fine_b0
  bias2 ... bias0 res9 ... res0 tdc_sel1 tdc_sel0 dither1 dither0 tdc_clr
  div_restart pd_rst ckr_sel locked

Plusargs given in sim_args reach `$value$plusargs`. The model line that runs
is:

    .model ctl d_cosim simulation="ivlng" delay=1e-12
    + sim_args=["build/logic_cosim.vvp" "+coarse=30" "+fine=512" "+zero=320"
    +           "+period=500" "+gain=5000" "+loop_en=1" "+dither_en=1"]

The path is relative to the directory ngspice is started in (the repository
root). A deck run by signoff runs in its own folder and must give the path
as $ROOT/build/logic_cosim.vvp. The wrapper holds reset for 20 ps and writes its presets on its own
boot clock, which with the gain divider ends at 110 ps, so the first rising
CKR edge in a deck must come later than 200 ps. The zero and period plusargs
are register values, in TDC steps with four fractional bits (+zero=320 is
20.0 steps).

## Run

The smoke deck of the wrapper (fixed TDC word, 125 MHz CKR) gives coarse 30
from the plusarg, fine code 579 with the word 6 steps over the zero and 453
after it falls to 6 steps under, as the filter's arithmetic predicts. It takes
3.6 s.
