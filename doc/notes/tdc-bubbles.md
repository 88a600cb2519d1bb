# TDC thermometer bubbles and paired codes

## 1. Failure

The tdc bench checks every conversion for bubbles at the arbiter outputs. The
register always held the arbiters' word, but the words themselves were not
clean thermometer codes in the runs below, made with signoff sim at each
corner on the first netlist.

| Corner | Conversions with a bubble | INL from the sweep fit |
|---|---|---|
| tt | 3 of 29 (words 30, 34, 36) | 1.19 LSB |
| ff_cold | 2 of 29 (words 2, 26) | 1.39 LSB |
| ss_hot | 17 of 29 (every even word from 2 to 38) | 1.52 LSB |

At ss_hot the word moved in pairs of codes, so the resolution there was about
two steps (21 ps) even though the fitted step was 10.8 ps. The bench's 20 ps
input steps, its global fit and the stage DNL (0.5 LSB, from the line delays
alone) could not show this.

## 2. Cause

Odd and even stages did not decide alike, for three reasons.

1. The slow line reached each arbiter through its step resistor, so its edges
   were slower than those of the fast line.
2. Even stages used NAND arbiters on rising edges and odd stages NOR arbiters
   on falling edges. The two types turn a slew difference into different
   offsets, and a NOR input loads the lines with 1.2 um of gate against 0.6 um
   for a NAND input.
3. The extra delay that the resistor gives the slow inverter depends on the
   direction of its input edge.

Moving the resistor to the slow inverter's input removed the slew difference
but not the other two. An intermediate netlist with only that change
(resistor 0.73 um, NAND and NOR arbiters kept) still paired codes in a 2 ps
sweep across the lock point (`signoff sim signoff/osarq.toml tdc --corner
CORNER --out build/tdc/v3-CORNER`, schematic).

| Corner | Codes across the lock point, bin width |
|---|---|
| ff_cold | 19: 22 ps, 20: 2 ps, 21: 22 ps, 22: missing |
| ss_hot | 21: 18 ps, 22: 10 ps, 23: 18 ps |

## 3. Fix

Every arbiter is now the same NAND type on rising edges. The odd stages reach
theirs through a pair of equal tap inverters (0.3/0.45 um), one on each line,
which also load both lines like a NAND input. The step resistor drives the
slow inverter's gate (0.73 um instead of 0.5 um at the output). The third
cause remains and shows as a stage DNL of up to 0.4 LSB at ff_cold. The input
gates that hold the idle multiplexer inputs still went in at the same time,
so their share was not measured alone. The stop-side
delay stays at 11.5 um a resistor, the matched delay went from 4 to 3 um, and
the dither loads from 1.15 and 0.58 um to 1.95 and 0.98 um, which put the
zero near mid-span and keep the sel 2 and sel 3 readings at least 5 steps
from the ends. The vernier stages became two subcircuits, one for each edge
direction, and the block grew from 924 to 1,022 transistors.

A line of two inverters a stage, which makes every stage alike, was tried
first. Its conversion took 4.7 ns at ss_hot, and the reset wave through both
lines did not finish before the next REF edge, so the sel 2 conversion was
lost (scratch deck build/tdc/gen/runs/w0-ss_hot, schematic).

The tdc bench on the final netlist gave the figures below, with no bubble,
no missing code and no reversal in the 2 ps sweep at any corner
(`signoff sim signoff/osarq.toml tdc --corner CORNER --out build/tdc/t4-CORNER`
at tt and ss_hot, build/tdc/t3-ff_cold at ff_cold, schematic).

| Corner | Bubbles | Widest and narrowest bin at the lock point | INL | Step |
|---|---|---|---|---|
| tt | 0 of 52 | 12 and 8 ps | 0.39 LSB | 10.23 ps |
| ss_hot | 0 of 52 | 12 and 10 ps | 0.46 LSB | 10.36 ps |
| ff_cold | 0 of 52 | 12 and 6 ps | 0.50 LSB | 9.07 ps |

The bins across the lock point lie within 3 ps of one step, close to the
±2 ps numerical error of the bench (datasheet, section 3), so the dither,
which spans 0.78 to 1.00 step, again covers about one bin. The jitter model was not rerun with these bins.
The logic may still count ones rather than search for the first zero.
