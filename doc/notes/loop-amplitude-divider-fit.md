# Loop bench: negative stand-in capacitance on the divider outputs

## 1. Failure

The first load fit of the amplitude search deck read the converters on the
divider outputs the way it reads the lane drivers on the pre-driver outputs:
differential currents at 2 GHz into the outputs of the light deck's loads
and of the search deck's, with the difference taken as the converters'
capacitance. At tt the light deck's copy read -621 fF and the search deck's
-447 fF, so the stand-in came out at -143 fF. Stand-ins of 0.5 to 16 um
moved the search deck's reading from -576 to -226 fF, four times their own
capacitance, and no length matched the light deck's copy.

## 2. Cause

At its operating point, with both clock inputs at one level, the divider is
a regenerative loop through all four outputs (it oscillates on its own when
so biased). A load on one output pair changes the loop and with it the
admittance at the other, so the rest of the node does not cancel in the
difference, and the imaginary part is not a capacitance.

## 3. Fix

One converter is driven from sources and loaded as the light deck loads each
one (two inverter gates and 10 fF of wire); its inputs are AC-coupled, so the
source level is immaterial. At 2 GHz its inputs are mostly a conductance
(0.30 mS and 35 uS of susceptance for the two inputs on one divider output
at tt), so the stand-in is a kit resistor in series with a kit capacitor of
the same admittance (3.3 kohm and 206 fF at tt). The pre-driver outputs and
the detector outputs have no such loop and are still read as differences.
