# Bias: unit current at the temperature crossings

## 1. Failure

At the slow-and-cold crossing (ss, 1.14 V, -40 C, passives wcs) the bias
testbench gave a unit current of 66.6 uA, and at the fast-and-hot crossing at
low supply (ff, 1.14 V, 125 C, passives bcs) 133.0 uA. Both are outside the
20 % window around 100 uA. The core started at both.

## 2. Cause

The core current is close to n Ut ln(K) / R. The rsil share of R was chosen
so that its temperature coefficient, together with the resistor corner,
cancels the PTAT rise at the specification's corners, where wcs comes with
125 C and bcs with -40 C. At these crossings the resistor corner and the
temperature push the current the same way, so the two errors add. With the
process and the passives crossed at 27 C (ss with bcs, ff with wcs) the
current stays at 103.7 and 90.9 uA, so the temperature pairing is the cause.

## 3. Fix

None yet. A PTAT-over-R core cannot hold 20 % when temperature and resistor
corner are independent. A reference whose current does not depend on the
rsil share, such as a bandgap-derived voltage across rppd, is needed. The
CML tails that copy vbn see the same -33 % and +33 %.

## 4. Runs

`make crossing/bias/ss_cold` and `make crossing/bias/ff_hot_low` (schematic,
run folders build/crossings/bias-ss_cold and bias-ff_hot_low, 1.7 and 1.5 s
of CPU).
