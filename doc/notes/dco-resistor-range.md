# DCO resistor range over corners and end bands

## 1. Failure

With the bank repaired and the gate bias lowered, the swing at a given
resistor code still varied too much for one code range to cover every case at
bias 7. The target code must lie between 154 and 869 (15 % of the range to
spare at each end). The two extreme cases are ss_hot at band 0 (lowest tank
resistance, slow devices) and ff_cold at band 63. With the first resized core
(NMOS 320 um, gate 0.75 V at tt, 60 ohm base branch, 27.3 kohm LSB branch)
ss_hot band 0 reached only 0.657 V at res 869 against a 0.684 V target, and
ff_cold band 63 swung 1.010 V at res 154 against 0.756 V.

## 2. Cause

The swing per mA spans about 1.8 to 1 between ff_cold at band 63
(0.19 V/mA at 4.49 GHz) and ss_hot at band 0 (0.11 V/mA at 3.60 GHz), and
the same code gave about 1.5 times more current at ff_cold. A strong base
branch and a gate bias tied to vdda compressed the current between res 154
and res 869 to a ratio near 1.6, far short of the 2.3 or so needed.

## 3. Fix

The base branch went to 5 kohm, so the binary branches set nearly all of the
conductance, and the gate bias got a diode NMOS under its divider, so it
follows the threshold and moves less with vdda. The table gives the steps,
each from a 40 ns transient at bias 7, fine 512, from a 20 mV kick.

| Core | ss_hot, band 0, res 869 | ff_cold, band 63, res 154 |
|---|---|---|
| gate 0.75 V, base 60 ohm, LSB 27.3 kohm | 0.657 V | 1.010 V |
| base 150 ohm, LSB 15 kohm, narrower bank | 0.760 V, 6.94 mA | 0.935 V, 5.17 mA |
| gate from a diode, base 1 kohm, LSB 11 kohm | 0.791 V, 7.39 mA | 0.887 V, 4.66 mA |
| as above, base 1.3 kohm, LSB 14.1 kohm | 0.753 V, 6.91 mA | 0.813 V, 4.14 mA |
| gate 0.77 V (tt), base 5 kohm, LSB 16.6 kohm | 0.728 V, 6.83 mA | 0.753 V, 3.81 mA |
| gate 0.79 V (tt), base 5 kohm, LSB 18.7 kohm | 0.706 V, 6.74 mA | 0.720 V, 3.64 mA |

The last row is the present core (with a bank of 0.72 where the present one
is 0.75). Both extremes then lie inside the range: ss_hot band 0 reaches the
target below res 869 and ff_cold band 63 stays below it at res 154. The
margins are small (3 % and 5 % of swing). The dco bench, with the present
bank, puts the target at res 819 for band 0 at ss_hot and at res 166 for
band 63 at ff_cold (see the datasheet for every corner).

## 4. Runs

Scratch decks in build/dco (t_tr.py with the variants b1, b4, b7, b9, b10 and
b12 built by mk.py), the DCO with the coil and the whole deck's tank loads,
5 ps trap, schematic.
