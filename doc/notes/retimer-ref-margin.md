# REF setup margin short at ss_hot

## 1. Failure

The aim is for REF to land about 200 ps from either CK270 rising edge in lock.
In the first ss_hot run of the retimer testbench, with the CK270 input
inverter an sg13g2_inv_2, the least setup margin over the sweep (REF 100 ps
late) was 18.6 ps, so REF landed about 119 ps before its sampling edge in
lock. At ff_cold it landed about 240 ps from both edges.

## 2. Cause

In lock REF coincides with FBR, and FBR follows CK0 by the FBR clock buffer,
the flop and its output inverter, 121 ps at ff_cold and 229 ps at ss_hot. The
REF flops sample on CK270 behind a single inverter, which moves by far less
over the corners, so REF drifts toward the next sampling edge as the corner
slows.

## 3. Fix

The CK270 input inverter was changed to an sg13g2_inv_1, which delays the
REF sampling edge more at ss_hot than at ff_cold. The least setup margin at
ss_hot rose to 33.2 ps (about 133 ps in lock), with the FB margins of the
presampler, which shares that clock, still above 94 ps at every corner. A
separate delayed clock for the REF flops would centre REF at every corner,
but its inverters do not fit in the transistor budget of the block, so this
point stays open.
