# div2: clock pair without headroom at the DCO common mode

## 1. Failure

The first divider took the DCO outputs straight onto the gates of its clock
pairs. In a transient at tt with a 4.0 GHz sine of 0.8 V differential peak on
a 0.6 V common mode behind 70 ohm a side, the tail node sat at 40 to 95 mV,
each latch drew about a quarter of its 2 mA, and the outputs swung 0.13 V
without dividing.

## 2. Cause

The divider stacks a tail, a clock pair and a data pair under 1.2 V. With the
clock gates at 0.6 V the clock pair sources sit one threshold lower, which
leaves the tail in deep triode. The tail mirrors vbn, whose diode runs at an
overdrive of about 0.4 V, so it needs more headroom than the DCO level leaves.

## 3. Fix

The clock is AC-coupled through cap_cmim (16 um by 16 um a side) and biased
near 0.96 V by an rppd divider with 10 kohm feeds. The DCO common mode no
longer matters to the divider.

## 4. Run

A local ngspice deck of the divider with two pre-drivers at tt, before and
after the change. The same deck also showed the latch gain problem of the
next note once the clock was re-biased.

Note that the clock gate now peaks near 1.35 V at the largest DCO swing
(1.0 V differential peak), above the 1.2 V supply. No oxide stress check was
run.

The coupling caps were later raised to 24 um square, because the 16 um caps
passed only 80 % of the clock to the gates (see the note on latch mismatch
and the phase spacing).
