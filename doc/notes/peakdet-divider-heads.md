# Peak detector: split divider arm moved the normal threshold

## 1. Failure

The low threshold tap was first made by splitting only the upper arm of the
reference divider into two rppd pieces (12.40 um and 11.00 um, 0.27 um
shorter in all than the single 23.67 um piece). The peak detector testbench
(`signoff sim signoff/osarq.toml peakdet --corner C`, schematic) then moved
the normal trip error as listed below.

| Corner | Before | Upper arm split | Every arm split |
|---|---|---|---|
| tt | +0.10 % | +0.10 % | +0.09 % |
| ss_hot | -0.75 % | -0.93 % | -0.76 % |
| ff_cold | +0.62 % | +0.76 % | +0.59 % |

## 2. Cause

Each rppd piece has a head resistance of about 35 Ohm at each end that does
not scale with the sheet resistance. A split adds two heads to one arm only.
The 0.27 um correction balances them at the typical sheet resistance
(260 Ohm/sq) but not at 286 Ohm/sq (ss_hot) and 234 Ohm/sq (ff_cold),
where vhi - vb moved by -0.46 mV and +0.56 mV. These figures come from an
operating point of the divider alone, run in ngspice outside signoff with
each corner's models and temperature.

## 3. Fix

Every arm of the divider is made of two pieces, each arm 0.27 um shorter in
all than before, so all four arms carry four heads. In the same operating
point, vhi - vb then stays within 0.03 mV of the original divider at the
three corners, and the testbench gave the last column above.
