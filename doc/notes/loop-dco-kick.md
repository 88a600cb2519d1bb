# Loop bench: DCO kick through the coil

## 1. Failure

The first open-loop DCO runs started the tank with `.ic v(outp)=0.8
v(outn)=0.4`. A similar kick stopped a DCO bench run, and the frequencies read
in the first 10 ns depended on it.

## 2. Cause

The coil is a short in the operating point, so 0.4 V across its 1.1 ohm puts
about 0.36 A through it at time zero, some 40 times the energy of the tank in
steady state.

## 3. Fix

The loop decks use 50 mV (0.575 V and 0.525 V), about 0.5 pJ, near the tank's
own energy, and allow 14 ns of start-up before the first frequency window and
20 ns before the first REF edge of the transistor run.
