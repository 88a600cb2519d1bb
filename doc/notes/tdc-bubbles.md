# TDC thermometer bubbles at ss_hot

## 1. Failure

The tdc bench checks every conversion for bubbles at the arbiter outputs. The
register always held the arbiters' word, but the words themselves were not
clean thermometer codes in the runs below, made with signoff sim at each
corner.

| Corner | Conversions with a bubble | INL from the sweep fit |
|---|---|---|
| tt | 3 of 29 (words 30, 34, 36) | 1.19 LSB |
| ff_cold | 2 of 29 (words 2, 26) | 1.39 LSB |
| ss_hot | 17 of 29 (every even word from 2 to 38) | 1.52 LSB |

At ss_hot the word moves in pairs of codes, so the resolution there is about
two steps (21 ps) even though the fitted step is 10.8 ps. The stage DNL of
0.5 LSB does not show this, because it comes from the line delays alone.

## 2. Cause

The slow line reaches each arbiter through its step resistor, so its edges are
slower than those of the fast line. Even stages use NAND arbiters on rising
edges and odd stages NOR arbiters on falling edges, and the two turn the same
slew difference into different offsets. Where the difference of the two
offsets exceeds one step, the thresholds of neighbouring stages cross.

## 3. Fix

Not in the netlist yet. A trial copy with each step resistor moved to the
input of its slow inverter (1 um long), so that both lines drive the arbiters
through identical inverters, was run once at ss_hot with the same bench. It
gave 1 bubble in 29 conversions and a stage DNL of 0.16 LSB, which confirms
the cause, but its step grew to 14.7 ps. The resistor must be shortened to
about 0.6 um and the lock-point offset and dither loads retuned before the
change goes in. Until then the logic must decode the
word by counting its ones, never by searching for the first zero.
