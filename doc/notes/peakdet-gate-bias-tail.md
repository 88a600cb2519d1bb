# Peak detector: slow tail after reset with the larger followers

## 1. Failure

The detector followers were made four times larger (w = 4 um, l = 1 um) to
halve their mismatch, and the coupling capacitors four times larger
(600 fF) to keep the attenuation. With the gate bias resistors left at
23 kOhm, the 0.72 V detector at tt overshot its final vpk - vref and came
back slowly. The peak detector testbench (`signoff sim signoff/osarq.toml
peakdet --corner tt`, run folder build/signoff/peakdet-f4-tt, schematic)
read -29.4, -1.6, +2.5, +2.6 and +2.1 mV at the reads 8 to 40 ns after the
release, and the reads were still falling by 0.027 mV/ns at 64 ns. The
normal trip error moved from -0.04 % to -0.63 %.

## 2. Cause

The followers draw gate charge at every tank peak, which shifts the DC level
of their gates below vb. The shift recovers through the gate bias resistor
with the time constant of that resistor and the coupling capacitor. Scaling
the capacitor by four at the same resistor made that time constant 14 ns, so
the gate level set the tail of the settling instead of the hold node.

## 3. Fix

The gate bias resistors are now about 6 kOhm (rhigh, w = 0.5 um,
l = 1.8 um), which brings the time constant back under 4 ns. In the same
testbench (run folder build/signoff/peakdet-f4r6-tt) the reads were -32.8,
-5.3, -1.1, -0.7 and -0.9 mV, the last read moved by 0.005 mV/ns, and the
trip error was +0.29 %. The price is a larger resistive load on the tank,
8.8 kOhm in parallel with 15 fF on each node at 4 GHz against 24 kOhm and
4.8 fF before (peakdet_load testbench).
