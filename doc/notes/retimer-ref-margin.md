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
presampler, which shares that clock, still above 94 ps at every corner. That
still left REF 133 ps from its sampling edge in lock at ss_hot, against the
200 ps aim.

## 4. Second fix

The REF flops now have a clock of their own, CK180 through an sg13g2_inv_1,
an sg13g2_dlygate4sd1_1, an sg13g2_inv_1 and an sg13g2_inv_2. In lock REF
follows CK0 by the FBR delay, so the middle of its window lies a half period
of 2 GHz after that, at CK180 plus the FBR delay. The chain is made of
static kit gates like the FBR path (two clock inverters, the flop's output
stage and an output inverter), so its delay grows with the corner in the
same way. The presampler stays on CK270 behind its own inverter, which now
also drives two sg13g2_inv_2 inputs as a dummy load in place of the REF flop
clock gates. The block grows from 89 to 107 transistors.

## 5. Run

`signoff sim signoff/osarq.toml retimer --corner C -j 1 --out
build/signoff/quad-retimer3-C` on the schematic, 60 to 69 s of CPU a corner.
The bench now also prints the margins of the cycle in lock. The results are
listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock_setup_margin_ps | 262.3 | 268.7 | 255.7 |
| lock_hold_margin_ps | 236.5 | 231.2 | 243.8 |
| fb_setup_margin_ps | 291.6 | 163.6 | 389.2 |
| fb_hold_margin_ps | 193.7 | 322.5 | 96.7 |

A first run with an sg13g2_inv_1 as the last gate of the chain
(build/signoff/quad-retimer-C) gave 264.6, 270.8 and 257.3 ps of setup and
234.8, 227.9 and 241.5 ps of hold in lock, and the sg13g2_inv_2 moved the
sampling edge about 2 ps earlier. Those runs and the next
(build/signoff/quad-retimer2-C) had no dummy load on the presampler clock.
That clock then came about 45 ps earlier at ss_hot, and the FB setup margin
fell from 169.8 to 122.1 ps at ss_hot and to 14.6 ps at ss_hot with -40 C.
With the dummy load it is 163.6 ps and 49.2 ps (57.2 ps before the REF clock
changed).
