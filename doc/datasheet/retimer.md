# Retimer and CKR switch

## 1. Design

The retimer (retimer) aligns FB and REF with the four-phase clock and selects
the logic clock CKR. Every input enters through a kit inverter. All flops are
TSPC flops of nine transistors, and the block holds 107 transistors, kit
inverters included.

FB is first sampled on the CK270 falling edge (the CK90 phase) and then on the
CK0 rising edge, which gives FBR. FBR2 is FBR sampled on the CK180 rising
edge, one DCO period later. The FBR and FBR2 flops, their clock buffers and
their output inverters are identical, because FBR2 less FBR is the period
reference of the TDC. The presampler is there because the divider output moves
from 0.25 to 0.50 ns after CK0 over the corners, a window that crosses the
CK0 sampling edge at ss_hot. Its cost is up to one CK0 period of latency from
FB to FBR.

REF is sampled by two flops in series, which gives the retimed reference.
In lock REF coincides with FBR, one clock buffer, flop and output inverter
after a CK0 edge, a delay that grows from 121 ps at ff_cold to 229 ps at
ss_hot. The REF flops are therefore clocked from CK180 through a chain of kit
gates (an sg13g2_inv_1, an sg13g2_dlygate4sd1_1, an sg13g2_inv_1 and an
sg13g2_inv_2). The chain is built from the same kind of gates as the FBR
path, so its delay follows FBR over the corners, and REF stays near the
middle of its 500 ps sampling window at every corner. The chain's first
inverter also loads the CK180 pin as the TSPC divider loads CK0. The FB
presampler stays on CK270 behind an sg13g2_inv_1, which also drives two
sg13g2_inv_2 inputs as a dummy load in place of the REF flops it clocked
before, so the presampler keeps its timing.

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
(setup is the time from a REF edge to the sampling edge of the delayed CK180
clock, hold the time from the sampling edge before it). The lock margins are
the least over the two REF edges of the cycle with no offset. The FB margins are taken in the same way
at the presampler. fbr_delay_ps is the delay from CK0 to FBR at the pins,
and period_skew_ps is FBR2 less FBR, less CK180 less CK0 at the pins.

The CKR switch is exercised in the same transient: on in cycle 1, off and on
again in cycles 7 and 8 with the DCO running, and off in cycle 10 with the
DCO stopped and the retimed REF held high. glitches counts CKR pulses shorter
than 1 ns over the whole run, ckr_count_error compares CKR and REF rising
edges over the five retimed cycles of the sweep, and dead_ref_to_ckr_ps is
the delay from REF to CKR two cycles after the switch back.

The figures below are from `signoff sim signoff/osarq.toml retimer --corner C
-j 1 --out build/signoff/quad-retimer3-C`, on the schematic. The aim is
200 ps from REF to either sampling edge in lock.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock_setup_margin_ps | 262.3 | 268.7 | 255.7 |
| lock_hold_margin_ps | 236.5 | 231.2 | 243.8 |
| setup_margin_ps | 161.8 | 167.6 | 155.7 |
| hold_margin_ps | 136.3 | 131.4 | 143.8 |
| fb_setup_margin_ps | 291.6 | 163.6 | 389.2 |
| fb_hold_margin_ps | 193.7 | 322.5 | 96.7 |
| fbr_delay_ps | 163.7 | 228.7 | 120.6 |
| period_skew_ps | -4.5 | 7.1 | -3.3 |
| ckr_count_error | 0 | 0 | 0 |
| glitches | 0 | 0 | 0 |
| dead_ref_to_ckr_ps | 137.0 | 194.1 | 97.8 |
| CPU time (s) | 69 | 60 | 64 |

With the REF flops on CK270 behind one sg13g2_inv_1, as before, the setup
margin at +100 ps was 104.6, 33.2 and 151.0 ps and the hold margin at
-100 ps 193.2, 263.7 and 147.3 ps at tt, ss_hot and ff_cold, so REF landed
about 133 ps before its sampling edge at ss_hot. The FB margins were 296.0
and 189.1 ps at tt, 169.8 and 316.5 ps at ss_hot and 391.7 and 94.1 ps at
ff_cold. Without the dummy load on the presampler clock they moved by 24 to
48 ps, to 122.1 ps of setup at ss_hot and 14.6 ps at ss_hot with -40 C.

The testbench runs with a 10 ps maximum step, 50 steps a CK0 period. A tt
run of a copy with a 5 ps maximum step moved every figure by less than 0.6 ps.

## 4. Open points

REF sits 231 to 269 ps from either sampling edge in lock over the three
corners, 6 to 19 ps later than the middle of the window. Two crossings were
also run, and their results are listed below. At ss_hot with -40 C the
testbench stops in its operating point, with or without this change, as the
note on the retimer operating point at ss and -40 C describes, so that column
comes from a copy of the signoff deck with uic on both transients, run with
ngspice. The columns marked before come from the same runs of the retimer
as it was with its REF flops on CK270, from a scratch copy of the project,
where the lock margins are the sweep margins plus 100 ps.

| Figure | ff_cold at 125 C | before | ss_hot at -40 C | before |
|---|---|---|---|---|
| lock_setup_margin_ps | 252.1 | 241.6 | 273.5 | 142.4 |
| lock_hold_margin_ps | 246.7 | 255.1 | 226.1 | 355.4 |
| fb_setup_margin_ps | 395.8 | 397.5 | 49.2 | 57.2 |
| fb_hold_margin_ps | 77.6 | 75.9 | 423.2 | 415.4 |
| period_skew_ps | -3.4 | -6.2 | 8.2 | 7.4 |
| CPU time (s) | 69 | 54 | 59 | 52 |

The FB setup margin of about 50 ps at ss_hot with -40 C was there before this
change and is the smallest margin of the block.

The later REF sampling edge also delays CKR. In the lock cycle CKR rises
973, 1062 and 907 ps after REF at tt, ss_hot and ff_cold, against 931, 952
and 913 ps with the REF flops on CK270 (ngspice on copies of the decks of
build/signoff/quad-retimer3-C with one more measure, the earlier retimer's
cells in the second set). The TDC word read on CKR and the closed loop on
transistors were not rerun with this retimer, and the behavioural retimer of
the settling run still samples REF on CK270.

period_skew_ps is -4.5 to 7.1 ps, up to 2.8 % of the period that the TDC
reads as its reference. The FBR and FBR2 paths are identical, and the skew
comes from the unequal loads on the CK0 and CK180 pins, because CK0 also
drives the divider input, in the testbench as at the top level. Before the
REF clock chain put an sg13g2_inv_1 on CK180 the skew was -8.6, 4.0 and
-6.0 ps at tt, ss_hot and ff_cold, so the chain halves it at tt and ff_cold
and adds 3 ps at ss_hot. An earlier tt run of a copy of the testbench with
one sg13g2_inv_2 as extra load on CK180 gave period_skew_ps = 0.7, so CK180
must carry a load equal to the divider input at the top level.

The stopped-DCO case was also run once at tt with AND gates in place of the
NAND clock drivers, so that the clock pins stop low (a copy of the testbench,
not kept). It gave no glitch, ckr_count_error = 0 and dead_ref_to_ckr_ps =
137.8. Mismatch was not run on this block, and of the crossings outside the
corner table only the two above.

## 5. Running

The testbench is the make target retimer (make retimer CORNER=ss_hot) and is
not a row of the specification. It needs a [[bench]] entry named retimer with
may_fail = ["t_edge"] in the project configuration, because the edge counting
loops end on a measure that finds no further edge.

## 6. Corner crossings

The retimer testbench of section 3 was run once at each of the four crossing
corners, outside CI, with `make crossings` (run folders
build/crossings/retimer-CORNER, configuration benches/crossings.toml). The
corners are defined in section 5 of the bias datasheet (Bias: beta
multiplier). The schematic figures are listed below. The aim is 200 ps from
REF to either sampling edge in lock.

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| lock_setup_margin_ps | no operating point | 253.5 | 270.2 | 255.0 |
| lock_hold_margin_ps | | 245.0 | 228.8 | 244.5 |
| setup_margin_ps | | 153.7 | 169.0 | 155.3 |
| hold_margin_ps | | 145.3 | 128.9 | 143.9 |
| fb_setup_margin_ps | | 350.9 | 181.1 | 368.1 |
| fb_hold_margin_ps | | 120.8 | 317.3 | 113.0 |
| fbr_delay_ps | | 153.3 | 197.5 | 134.9 |
| period_skew_ps | | -4.1 | -2.4 | -3.3 |
| ckr_count_error | | 0 | 0 | 0 |
| glitches | | 0 | 0 | 0 |
| dead_ref_to_ckr_ps | | 125.8 | 168.7 | 110.6 |
| CPU time (s) | 6.7 | 84.8 | 83.3 | 73.3 |

At ss_cold ngspice found no operating point (gmin and source stepping and
the transient operating point failed), and the run ended with an error. That
corner is the one of the note on the retimer operating point at ss and
-40 C, where the figures of a copy of the deck with uic are given (section 4,
column ss_hot at -40 C). At the three other crossings every margin holds the
aim in lock, the CKR switch makes no glitch and counts every edge, and the
least FB margin is 113.0 ps of hold at ff_wcs.

