# Retimer and CKR switch

## 1. Design

The retimer (retimer) aligns FB and REF with the four-phase clock and selects
the logic clock CKR. Every input enters through a kit inverter. All flops are
TSPC flops of nine transistors, and the block holds 89 transistors, kit
inverters included.

FB is first sampled on the CK270 falling edge (the CK90 phase) and then on the
CK0 rising edge, which gives FBR. FBR2 is FBR sampled on the CK180 rising
edge, one DCO period later. The FBR and FBR2 flops, their clock buffers and
their output inverters are identical, because FBR2 less FBR is the period
reference of the TDC. The presampler is there because the divider output moves
from 0.25 to 0.50 ns after CK0 over the corners, a window that crosses the
CK0 sampling edge at ss_hot. Its cost is up to one CK0 period of latency from
FB to FBR.

REF is sampled on the CK270 rising edge by two flops in series, which gives
the retimed reference. In lock REF coincides with FBR, one flop delay after a
CK0 edge, and so falls between two CK270 rising edges.

The ports are listed below.

| Port | Direction | Description |
|---|---|---|
| ref | input | REF, 125 MHz from the pad buffer |
| fb | input | FB from the divider |
| ck0 | input | CK0, 2.0 GHz |
| ck180 | input | CK180 |
| ck270 | input | CK270 |
| ckr_sel | input | 1 selects the retimed REF as CKR, 0 selects REF |
| ckr | output | logic clock |
| fbr | output | FB retimed on CK0 |
| fbr2 | output | FBR retimed on CK180 |
| vddd | supply | digital supply |
| vss | supply | ground |

## 2. CKR switch

A set-reset latch drives an OAI22 multiplexer. The latch is set when ckr_sel
is high and both REF and the retimed REF are low, and it is cleared as soon
as ckr_sel is low and REF is low. Switching to the retimed REF therefore
happens while both multiplexer inputs are low. Switching back never waits for
the retimed clock, which stops with the DCO, and only cuts short a high phase
of CKR that has already lasted at least 3 ns. While the latch outputs are both
low during a change, the OAI22 passes REF OR retimed REF, which is low at
every switching point.

ckr_sel must change while REF is high. It does when it is launched by a CKR
or REF rising edge with less than 3 ns of delay. When the DCO stops with
ckr_sel high, CKR holds its last level until ckr_sel falls, and then follows
REF from the next REF falling edge.

## 3. Results

The retimer testbench drives the three clocks through kit NAND gates from
pulse sources with 30 ps edges, so the testbench can stop the DCO. FB comes
from the divider, REF from a kit inverter, and the loads are a kit flip-flop
clock pin on CKR and kit inverters on FBR and FBR2, each with 10 fF of
estimated route. REF is first aligned with FBR and then moved by -100, -50,
0, 50 and 100 ps in five successive cycles, both edges of a cycle alike.
The margins are the least over those ten REF edges, taken at the first flop
(setup is the time from a REF edge to the CK270 edge that samples it, hold the
time from the CK270 edge before it). The FB margins are taken in the same way
at the presampler. fbr_delay_ps is the delay from CK0 to FBR at the pins,
and period_skew_ps is FBR2 less FBR, less CK180 less CK0 at the pins.

The CKR switch is exercised in the same transient: on in cycle 1, off and on
again in cycles 7 and 8 with the DCO running, and off in cycle 10 with the
DCO stopped and the retimed REF held high. glitches counts CKR pulses shorter
than 1 ns over the whole run, ckr_count_error compares CKR and REF rising
edges over the five retimed cycles of the sweep, and dead_ref_to_ckr_ps is
the delay from REF to CKR two cycles after the switch back.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| setup_margin_ps | 104.6 | 33.2 | 151.0 |
| hold_margin_ps | 193.2 | 263.7 | 147.3 |
| fb_setup_margin_ps | 296.0 | 169.8 | 391.7 |
| fb_hold_margin_ps | 189.1 | 316.5 | 94.1 |
| fbr_delay_ps | 163.8 | 228.8 | 120.7 |
| period_skew_ps | -8.6 | 4.0 | -6.0 |
| ckr_count_error | 0 | 0 | 0 |
| glitches | 0 | 0 | 0 |
| dead_ref_to_ckr_ps | 137.0 | 194.1 | 97.8 |
| CPU time (s) | 147 | 140 | 135 |

The testbench runs with a 10 ps maximum step, 50 steps a CK0 period. A tt
run of a copy with a 5 ps maximum step moved every figure by less than 0.6 ps.

## 4. Open points

At ss_hot REF lands closer to the sampling CK270 edge than the 200 ps aimed
for, because FBR, and with it the lock position of REF, moves later by about
110 ps from ff_cold to ss_hot while the CK270 sampling edge moves by only one
inverter delay. In lock the setup margin is about 100 ps more than the figure
above, which is taken at +100 ps, so about 133 ps at ss_hot against 205 ps
at tt and 251 ps at ff_cold. A delayed clock for the REF flops would
balance it, but does not fit in the transistor budget of the block.

period_skew_ps is -8.6 to 4.0 ps, up to 3.4 % of the period that the TDC
reads as its reference. The FBR and FBR2 paths are identical, and the skew comes
from the slower CK0 edge at the pin, because CK0 also drives the divider
input, in the testbench as at the top level. A tt run of a copy of the
testbench with one more sg13g2_inv_2 as load on CK180 gave period_skew_ps =
0.7, so CK180 must carry a load equal to the divider input at the top level.

The stopped-DCO case was also run once at tt with AND gates in place of the
NAND clock drivers, so that the clock pins stop low (a copy of the testbench,
not kept). It gave no glitch, ckr_count_error = 0 and dead_ref_to_ckr_ps =
137.8. Mismatch and the crossings outside the corner table were not run on
this block.

## 5. Running

The testbench is the make target retimer (make retimer CORNER=ss_hot) and is
not a row of the specification. It needs a [[bench]] entry named retimer with
may_fail = ["t_edge"] in the project configuration, because the edge counting
loops end on a measure that finds no further edge.
