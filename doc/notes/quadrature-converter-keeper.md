# quadrature: converter keeper and kickback

## 1. Failure

The first cml2cmos had a cross-coupled pair of weak inverters between its
two self-biased inverters. In the quadrature testbench at tt, CK0 to CK270
toggled at irregular intervals of 360 to 1100 ps instead of 500 ps. The lane
phases were also 0.83 ps off quadrature with no mismatch at all, the same in
every lane.

## 2. Cause

The keeper turned the two inverters into a latch with hysteresis larger than
the coupled input. The irregular switching of the four converters pulled
charge through their coupling capacitors from the divider outputs, which
moved the I and Q edges.

## 3. Fix

The keeper was removed. Each side is now a self-biased inverter followed by
a plain inverter, and the output inverter is driven from the inn side while
the inp side ends in a dummy of the same size, so both CML inputs see the
same load. The second inverter was added because at ss_hot the first
inverter swings only 0.3 V.

## 4. Run

The quadrature testbench at tt and ss_hot without mismatch. After the fix the
converter periods are 500 ps within 0.3 ps at tt, and the systematic spacing
error is 0.24 ps at tt and 0.12 ps at ss_hot.
