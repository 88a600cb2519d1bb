# Loop bench: amplitude search read unsettled swings

## 1. Failure

The first loop bench run of the calibration's two searches (tt, first-cut
DCO, light deck, 16 ns a bias trial and 10 ns a resistor trial) ended at
bias 3 and res 1023 with 0.336 V against the 0.720 V target. Its step 1 had
read 0.767 V at bias 3, but the same codes read 0.357 V and 0.336 V at the
end of the resistor search. With 48 ns bias trials the search ended at
bias 4 and res 1023 with 0.663 V, after reading 0.735 V at bias 4 in step 1.

## 2. Cause

The first-cut DCO fed its NMOS gate from the bias DAC (about 10 kohm)
through a 5 kohm return and 1.9 pF of coupling, about 30 ns, so after each
bias step the swing was still falling from the code before, and step 1
chose a bias code too low for the resistor search to reach the target.

## 3. Fix

The repaired DCO takes its gate bias from a divider into a diode, which
holds the gate node stiff. With 96 ns bias trials and 24 ns resistor trials
the search at tt ended at bias 0 and res 591 with 0.713 V, but in the whole
sign-off run on a clean clone, with 32 ns bias trials and the same resistor
trials, the first resistor trial (1023 to 512) read 0.730 V while the swing
was still falling to about 0.70 V. The MSB was cleared and the search ended
at res 511 with 0.566 V, 21 % below the target. The swing follows a resistor
step with a time constant of about 11 ns, so the bench now runs 48 ns a
resistor trial, which leaves under 2 % of a step. The logic's wait after a
trial must be set from the same settling.
