# FB presampler output dipped on every clock edge

## 1. Failure

In the first tt run of the retimer testbench, the FB presampler output fell
below mid-rail for about 20 ps at every CK270 falling edge while it held a
high level. FBR did not change, because the dips came 375 ps before its CK0
sampling edge, but the node was not clean.

## 2. Cause

In a rising-edge TSPC flop that holds a high output with a high input, the
clocked output stack turns on at the clock edge while the precharged node is
still high. The output discharges until that node falls. The output stack
(0.84 um) was as wide as the evaluation stack that discharges the node.

## 3. Fix

The evaluation stack was widened to 1.2 um and the output stack narrowed to
0.6 um. The next tt run showed no crossing of mid-rail on the presampler
output, and the same ratio is used in the FBR and FBR2 flops.
