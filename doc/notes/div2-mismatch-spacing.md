# div2: latch mismatch and the phase spacing at ss_hot

## 1. Failure

With the divider driven at the smallest calibrated swing (0.95 x 0.6 x VDD
differential peak, 0.650 V at ss_hot) through 70 ohm a side, and with the
whole deck's wire loads of 15 fF on ip, in, qp and qn and 10 fF on each
converter output, the quadrature testbench gave the spacing errors below over
8 mismatch samples (`signoff sim signoff/osarq.toml quadrature --corner C
-j 2`, schematic).

| Corner | Spacing error | Worst sample |
|---|---|---|
| tt | 0.70 to 2.77 ps | 1 |
| ss_hot | 0.58 to 3.15 ps | 4, and 3.01 ps in sample 1 |
| ff_cold | 0.80 to 2.89 ps | 7 |

The specification allows 3 ps. The earlier drive of 0.8 V differential peak
without the wire loads gave 0.49 to 2.51 ps at ss_hot with the same samples.

## 2. Cause

The four lanes share most of the error (in sample 4 at ss_hot, the 270 to
360 degree spacing is 3.14, 2.94, 3.15 and 3.12 ps short in lanes 0 to 3), so
it arises before the lane drivers. In sample 4 at ss_hot the high levels
of qp and qn differ by 11 mV and the low levels by 17 mV. The side that should
be off still carries current, and how much depends on the mismatch of the
track and hold pairs and on how completely the clock hands the tail from one
pair to the other. With 16 um coupling caps only 80 % of the clock reached
the clock pair gates. The pre-driver turns the offset into time at the slope
of the divider output (56 ps 20-80 % at ss_hot).

The runs below were made to find the share of each part. Sample 4 was rerun
with ngspice on the deck and netlist that signoff wrote for it, which gives
the same 3.15 ps as the signoff run, and each rerun took 37 to 39 s of CPU.
The sample sets reran the eight signoff decks of the corner with a changed
copy of the divider, about 40 s of CPU a sample. Every run in the table
below had the former 16 um clock coupling caps.

| Run at ss_hot | Spacing error | Edge at the loads |
|---|---|---|
| sample 4 as built | 3.15 ps | 66.4 ps |
| sample 4, 0.8 V differential peak drive | 2.47 ps | 65.9 ps |
| sample 4, no 15 fF on the divider outputs | 3.44 ps | 63.6 ps |
| 8 samples, no mismatch in the divider (mm_ok = 0 on its devices) | 0.59 to 1.35 ps | 65.7 ps |
| sample 4, 0.542 V differential peak drive (the DCO's present swing) | 4.26 ps | 67.6 ps |
| sample 1, 0.542 V differential peak drive | 4.00 ps | 66.9 ps |

Switching the divider's mismatch off also changes the draws of every later
device, so that row shows the size of the divider's share, not a sample by
sample difference. The wire load alone is not the cause. The lower drive
accounts for about a fifth of the error in sample 4, and the error grows
quickly as the drive falls further.

## 3. Attempts

Each attempt below is a sizing of the divider, run on the eight signoff decks
of the corner. A change of size keeps every random draw, so the rows compare
sample by sample.

| Divider change | Corner | Spacing error | Edge at the loads | Power |
|---|---|---|---|---|
| none | tt | 0.70 to 2.77 ps | 53.0 ps | 35.9 to 37.6 mW |
| none | ss_hot | 0.58 to 3.15 ps | 66.4 ps | 27.6 to 28.2 mW |
| none | ff_cold | 0.80 to 2.89 ps | 48.2 ps | 42.4 to 45.8 mW |
| tails k = 24 (48 um) | ss_hot | 0.76 to 3.37 ps | 64.1 ps | 28.2 to 28.8 mW |
| track and hold pairs 32 um | ss_hot | 0.79 to 2.33 ps | 71.0 ps | 28.0 to 28.7 mW |
| track and hold pairs 32 um | tt | 0.93 to 2.64 ps | 57.1 ps | 36.0 to 37.8 mW |
| track and hold pairs 32 um | ff_cold | 0.95 to 2.78 ps | 51.6 ps | 42.5 to 45.8 mW |
| clock pairs 48 um | ss_hot | 1.25 to 4.21 ps in samples 1 to 4 | 66.9 ps | 27.6 to 28.3 mW |
| clock coupling caps 24 um (0.86 pF) | ss_hot | 0.49 to 2.71 ps | 66.1 ps | 27.6 to 28.3 mW |
| clock coupling caps 32 um (1.54 pF) | ss_hot | 0.83 to 2.61 ps in samples 1 to 6 | 66.0 ps | 27.7 to 28.3 mW |

More tail current makes the edges faster but the spacing worse, most likely
because the pairs then run at a higher overdrive and switch less completely.
Wider pairs switch more completely and match better, which meets the limit at
ss_hot, but their gates load the divider outputs and slow the lane edges by 3
to 5 ps at every corner, where the ss_hot edge already misses its 60 ps aim.
The gain is also uneven. At tt the worst sample moves only from 2.77 to
2.64 ps, and at ff_cold sample 4 rises from 2.47 to 2.78 ps.

The clock reaches the gates of the clock pairs through the coupling caps,
which form a divider with the gate capacitance. An AC analysis at 4 GHz on
sample 4 at ss_hot gives 79.6 % of the clock at the gates with 16 um caps and
89.7 % with 24 um caps. Wider clock pairs add gate capacitance and lose more
of the clock, which made the spacing worse. Larger caps give the latches a
larger clock, most likely for a faster and more complete handover between
track and hold, with no load on the divider outputs and no extra current. Caps of
32 um gain only 0.1 ps more than 24 um for 1.8 times the area.

## 4. Fix

The clock coupling caps went from 16 um to 24 um square (0.38 to 0.86 pF a
side). The figures after the change, from `signoff sim signoff/osarq.toml
quadrature --corner C -j 2` on the schematic, are listed below.

| Corner | Spacing error | Edge at the loads | Power | CPU time, 8 samples |
|---|---|---|---|---|
| tt | 0.70 to 2.43 ps | 52.6 ps | 35.9 to 37.7 mW | 432 s |
| ss_hot | 0.49 to 2.71 ps | 66.1 ps | 27.6 to 28.3 mW | 366 s |
| ff_cold | 0.77 to 2.57 ps | 48.0 ps | 42.4 to 45.8 mW | 365 s |

The caps add about 11 fF a side to the tank through the clock gates, and the
clock gates now peak higher, near 1.41 V at a DCO swing of 1.0 V differential
peak. The re-bias time constant through the 10 kohm feeds grows from about
5 ns to 10 ns.

At the 0.542 V differential peak that the DCO of the first cut gives at
ss_hot, samples 1 and 4 still give 3.31 and 3.49 ps with the larger caps, so
the row holds only at the calibrated swing.
