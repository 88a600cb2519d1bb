# DCO fine step with direct MOS capacitors

## 1. Failure

The first fine array hung its MOS capacitors straight on outp and outn. Each
unit is a minimum sg13_lv_pmos (rfmode=1) with its gate on the output and its
source, drain and well on the control line from the input inverter. At tt,
coarse 32, bias 7 and res 512, fine 0 gave 4.120 GHz and fine 1023 gave
4.163 GHz. That is 43 MHz over 1023 steps, 42 kHz a step, above the 40 kHz
limit before any corner.

## 2. Cause

A single minimum device switches about 0.26 fF at the real 0.3 V single-ended
swing. On one side of the tank it adds a quarter of that to the differential
capacitance, 65 aF, which is 42 kHz on 3.2 pF. No smaller device exists, and a
unit of two devices in series leaves a floating node between them.

## 3. Fix

The whole array now hangs behind a series cap_cmim on each side. Its gates sit
at a biased node (vdda/2 through rhigh from a divider), so every unit has a
defined DC level and the same operating point at every output level. The
series capacitor scales each unit by the square of the divider ratio. With
2 pF and one device on one side as the LSB, the step fell to 20 kHz.

The final array uses 4.5 pF and one device on each side as the LSB, because
the first dco bench runs gave only 11 MHz of fine span against 12 MHz bands.
Its figures are in the datasheet. The gates later moved from vdda/2 to vss
through 1 kohm (see the note on the fine-array bias), which raised the LSB to
about 22 kHz.

| Fine array | Fine 0 | Fine 1023 | Step |
|---|---|---|---|
| direct on the outputs | 4.120 GHz | 4.163 GHz | 42 kHz |
| behind 2 pF, 20 kohm bias | 3.983 GHz | 4.004 GHz | 20 kHz |

Both rows are quick tt runs of 20 ns at coarse 32, bias 7 and res 512, with the
period taken over 40 cycles after 10 ns. Because the divider ratio moves with
the number of units switched on, the step changes by a few percent across the
fine range. The dco bench measures the weights at mid code.

## 4. Small weights

The first bench run at tt read 54 kHz for the fine step, set by a 1 LSB weight
that a 4 ns window resolves to only about 8 kHz. Every binary bit is a number
of identical devices, so the post script now fits one LSB as the least-squares
slope through zero of the six binary weights (1, 2, 4, 8, 16 and 31 devices)
against their device count. The 1, 2 and 4 LSB weights are replaced by their
count times that LSB, and the 8 and 16 LSB weights and the thermometer unit
keep their own measured values, so a short or long unit still shows up at its
carry. The fine step is the largest carry built from these weights. The
directly measured 1 LSB weight is still printed as lsb_direct_khz for
comparison.
