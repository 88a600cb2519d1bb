# DCO fine-array bias after a large fine step

## 1. Failure

In the first tt run of the dco bench, band 32 read 3.9615 GHz at fine 0, 3.9567 GHz
at fine 512 and 3.9794 GHz at fine 1023, so the fine code was not monotonic
between 0 and 512. Sub-windows of 1.5 ns across the fine 0 segment moved by
only 0.1 MHz, so the error held for far longer than the segment. The loop
changes the fine code every 8 ns and cannot work with a code whose frequency
depends on its history.

## 2. Cause

The fine capacitors hang behind 4.5 pF from each output, and their gates sat at
vfine (vdda/2 from a divider of two 100 kohm rhigh) through 4 kohm each. When
16 thermometer units change state at once, their control edges kick charge into
fp and fn. That charge is common mode and returned through about 50 kohm into
9 pF, a time constant near 0.5 us.

## 3. Fix

The divider is gone and each gate node returns to vss through a 1 kohm rppd.
The supply rail absorbs the charge, so the only time constant left is 1 kohm
against the 4.5 pF series capacitor, about 5 ns. A lower resistor would settle
faster but each one loads the tank (2 kohm differential against a parallel
resistance near 140 ohm, about 7 % of the loss). With the gates at 0 V a set
bit leaves its devices near flat band and a clear bit inverts them, so the
array capacitance fell and band 32 moved up by about 200 MHz at tt. The fixed
tank capacitor grew from 32.2 um to 34.5 um square to bring it back. The fine
units also lost rfmode=1 (see the note on the bench time step).

## 4. Check

The table below gives the frequency in sub-windows after two full-scale steps
of the dco bench at tt and ff_cold (trapezoidal slowdown removed). Both steps
settle within 2 ns to about 0.1 to 0.2 MHz, which is 5 to 10 LSB, and the
fine code is monotonic at every corner.

| Window after the step | tt, 512 to 0 | tt, 0 to 1023 | ff_cold, 512 to 0 | ff_cold, 0 to 1023 |
|---|---|---|---|---|
| 0.2 to 1.2 ns | 4.01982 GHz | 4.04279 GHz | 4.29648 GHz | 4.32412 GHz |
| 1.2 to 2.2 ns | 4.01980 GHz | 4.04290 GHz | 4.29620 GHz | 4.32514 GHz |
| 2.2 to 3.2 ns | 4.01979 GHz | 4.04294 GHz | 4.29622 GHz | 4.32527 GHz |
| 3.2 to 5.8 ns | 4.01981 GHz | 4.04294 GHz | 4.29628 GHz | 4.32536 GHz |

The runs were `signoff sim build/dev/dco2.toml dco --corner tt` and `signoff
sim build/dev/dco2_ff.toml dco --corner ff_cold`, the latter before the fixed
capacitor grew. The sub-windows were taken from their waveforms with the
frequency functions of the post script.
