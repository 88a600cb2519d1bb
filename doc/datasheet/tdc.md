# Vernier TDC

## 1. Design

The TDC converts the time from its start edge to FBR into a 40-bit
thermometer word that rises as REF arrives earlier relative to FBR. An input
select (kit multiplexers) feeds the start side with REF or FBR through a
matched delay, or with FBR or FBR2 through a bypass. The stop side always
takes FBR through a delay that sets the lock point near mid-span. A 2-bit
dither delays the start edge by switched NMOS gate loads.

Every input pin drives three kit NAND or NOR gate inputs of one size, so the
external drivers see equal loads. The gates that pass REF, FBR and FBR2 to the
start-side multiplexers are enabled by the select bits, so an unselected
multiplexer input stays still. Without this, FBR would toggle an idle input of
the REF multiplexer in lock, where both edges arrive together, and pull the
REF edge (REF would do the same to FBR during the zero reading).

The vernier has 40 stages, built from two stage cells. Each stage has one
inverter in each line (0.6/0.9 um). The slow line's inverter is driven through
a 0.73 um rhigh resistor at its input, which sets the step, so both lines reach
the arbiter from identical inverters with equal slew. The resistor's negative
temperature coefficient keeps the step spread over the corners near 1.1. Every
arbiter is the same 8-device NAND type and decides on rising edges. The odd
stages, whose line edges fall, reach their arbiter through a pair of equal
tap inverters (0.3/0.45 um), which load both lines like an arbiter input. Each
arbiter feeds a 6-device register bit with a transmission-gate access. The
register is loaded by the done strobe once the last arbiter has resolved, and
holds its word for the rest of the reference cycle.

Two sg13g2_dfrbp_1 line flops start the two lines. Their reset runs through
both lines, done and the load pulse, so they stay set until the word has been
captured and take no edge until the reset has run back down both lines (4.98
ns after the FBR pin edge at tt, 6.63 ns at ss_hot). An edge inside that
window is never converted, and the line then pairs edges of different
cycles. The sign therefore comes from a separate tri-state PFD of two more
sg13g2_dfrbp_1 on the same clocks, reset through a NAND, three inverters and
a NOR as soon as both are set, which keeps its side for any lag short of one
reference period less its reset. A third flip-flop, clocked by the PFD's
stop side, samples its start side through a two-inverter rhigh delay, so the
sign flips near mid-span and a saturated word of either end carries the sign
of its own end. The output register loads this sign with the word.

The block holds 1,134 transistors (kit cells included) and 47 rhigh
resistors.

## 2. Input select

The input select is listed below.

| sel | Start side | Reading |
|---|---|---|
| 0 | REF, matched delay | phase error plus zero |
| 1 | FBR, matched delay | zero |
| 2 | FBR, bypass | upper end of the period reading |
| 3 | FBR2, bypass | P steps below sel 2 |

The period reading is P = word(sel 2) - word(sel 3). Both readings must lie
at least 3 steps from either end of the word, so that P is never clipped.

## 3. Bench

The tdc bench reads every conversion through the register with CKR, 100 ps
before, at and 50 ps after its edge, and checks the word against the arbiter
decisions and the sign against the sign flop. It runs 52 reference cycles at 8 ns and stops 1 ns into a 53rd,
which only reads the last conversion. The cycles are laid out as below.

| Cycles | Stimulus | Figures |
|---|---|---|
| 0 | sel 1, starts from the operating point | none |
| 1 to 4 | sel 1, sel 2, sel 3, then sel 1 with dither 3 | zero, period and dither readings |
| 5 to 20 | sel 0, FBR from 250 ps before to 275 ps after REF in 35 ps steps, CKR from 0 to 500 ps after REF | step fit, span, INL, read timing |
| 21 to 51 | sel 0, FBR from 30 ps before to 30 ps after REF in 2 ps steps, CKR 250 ps after REF | bins across the lock point |
| 52 | CKR read only, first 1 ns | read of cycle 51 |

In the coarse sweep every all-zeros word must read early and every all-ones
word late (sat_sign_errors, row tdc_saturated_sign), because a saturated word
takes its side from the sign.

A bin is the input range that gives one code, taken as the number of 2 ps
points that read it. Only codes with a neighbour on both sides count, and a
skipped code is a bin of zero. The stage DNL comes from the 50 % crossings of
both lines in cycle 0, so it leaves out arbiter offsets. At the 20 ps maximum
time step the simulator moves a crossing by about 1 ps from cycle to cycle,
and the stages, which are identical, show steps that differ by up to 0.4 LSB,
so the bins carry about ±2 ps of numerical error.

The transient sets the bench's cost. Each conversion is followed by a reset
that sends a falling edge down both lines, and the conversion and the reset
take about 5 ns of the 8 ns cycle at tt, with twice the Newton iterations per
time point of the quiet span. The bench saves only the nodes that its
measures read. At 520 to 550 s of CPU a corner (section 4) it is over its
budget of 300 s (note on the TDC bench over its CPU budget).

## 4. Results

The figures below come from the tdc bench on the schematic of commit
ac12d8f, one run a corner: `signoff sim signoff/osarq.toml tdc --corner
CORNER`. CPU is the user time of the run, taken with /usr/bin/time, on a
machine running ten ngspice processes on eight cores, where the same deck
had taken 519 to 548 s before the PFD was added.

The results at each corner are listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| step_ps (mean step, ps) | 10.34 | 10.27 | 9.07 |
| span_ps (ps) | 403 | 401 | 354 |
| zero_lsb | 21 | 21 | 21 |
| sel2_word | 34 | 35 | 32 |
| sel3_word | 10 | 12 | 5 |
| period_lsb (P) | 24 | 23 | 27 |
| period_end_margin_lsb | 6 | 5 | 5 |
| fbr2_lag_ps (at the pins) | 250.6 | 250.7 | 250.6 |
| dither_lsb (code 3) | 0.71 | 1.05 | 0.80 |
| dnl_max_lsb | 0.27 | 0.18 | 0.40 |
| inl_max_lsb | 0.43 | 0.51 | 0.42 |
| bubbles (of 52 conversions) | 0 | 0 | 0 |
| lock_bin_max_ps | 14 | 12 | 12 |
| lock_bin_min_ps | 10 | 8 | 6 |
| lock_x_ps (FBR lag at the zero code) | -8.3 | -10.6 | 2.8 |
| lock_bubbles (of 31) | 0 | 0 | 0 |
| lock_reversals | 0 | 0 | 1 |
| conv_ns (worst) | 2.63 | 3.43 | 2.04 |
| read_errors | 0 | 0 | 0 |
| sat_sign_errors | 0 | 0 | 0 |
| CPU of the run (s) | 885 | 836 | 813 |

The dither spans 0.71, 1.05 and 0.80 steps at tt, ss_hot and ff_cold, so its
four levels cover about one step at every corner. The widest bin at the lock
point is 14 ps at tt and 12 ps at the other corners, against a step of 9.1 to
10.3 ps. At ff_cold one code of the 2 ps sweep read one lower than the code
before it, which lies within the bins' numerical error of about 2 ps. Mismatch
samples and dither codes 1 and 2 were not run.

## 5. Corner crossings

The tdc testbench of section 3 was run at the crossing corners, outside CI,
with `make crossings` (run folders build/crossings/tdc-CORNER,
configuration benches/crossings.toml). The corners are defined in section 5
of the bias datasheet (Bias: beta multiplier). The schematic figures are
listed below. The columns ff_hot_low, ss_bcs and ff_wcs are of the TDC as it
was before its PFD sign (section 1); they were not run again on the present
TDC. The ss_cold column is of the present TDC (commit ab5616e), from a copy
of the deck that starts from a supply ramp, as described below.

| Figure | ss_cold (supply ramp) | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| step_ps | 16.27 (missed) | 6.40 | 8.35 | 11.65 |
| span_ps | not printed | not printed (missed) | 326 | not printed |
| zero_lsb | 22 | 21 | 20 | 22 |
| sel2_word | 34 | 35 | 34 | 33 |
| sel3_word | 19 | 0 | 7 | 13 |
| period_lsb | 15 | 35 | 27 | 20 |
| period_end_margin_lsb | 6 | 0 | 6 | 7 |
| fbr2_lag_ps | 251.1 | 250.5 | 251.1 | 250.7 |
| dither_lsb | 0.64 | 1.38 | 0.85 | 0.52 |
| dnl_max_lsb | not read | 0.41 | 0.18 | 0.28 |
| inl_max_lsb | 0.56 | 0.58 | 0.83 | 0.05 |
| bubbles | 0 | 0 | 0 | 0 |
| lock_bin_max_ps | 18 (missed) | 12 | 10 | 18 (missed) |
| lock_bin_min_ps | 14 | 2 | 6 | 10 |
| lock_x_ps | -7.2 | -0.3 | -2.9 | -2.3 |
| lock_bubbles | 0 | 0 | 0 | 0 |
| lock_reversals | 0 | 0 | 6 | 1 |
| conv_ns | 3.57 | 2.32 | 3.01 | 2.29 |
| read_errors | not read | 0 | 0 | 0 |
| sat_sign_errors | 0 | not printed then | not printed then | not printed then |
| CPU of the run (s) | 651.8 | 737.2 | 803.5 | 590.0 |

At ss_cold, ss transistors at 1.14 V and -40 C with wcs passives, the TDC's
mean step is over the 12 ps of tdc_step: 16.27 ps. The rows tdc_step and
tdc_lock_bin (18 ps against 16) are missed there, and the coarse sweep did
not reach both ends of the word, so span_ps was not printed. The deck as
committed gives no figure there from its DC start, whose transient had not
finished after 30 minutes (note on the TDC at ss and -40 C). The figures
come from a copy of the deck whose supply ramps from 0 to 1.14 V in 0.5 ns,
with uic on the transient and the half-supply threshold taken at the end of
the run. In that copy the line's first crossings and one done_late edge fall
inside the ramp. So the DNL of cycle 0 is not read, and neither is the read
check, which compares each read with the conversion at the done_late edge of
the same index and so with the conversion before. The bubble counts take
every conversion at those edges, one cycle early in their index. The step,
span, lock bins, zero, period and sign come from the register word at CKR
and from the input edges, which the ramp does not shift.

At ff_hot_low the step fell to 6.40 ps, the fine sweep did not reach both
ends of the word, and the period reading at tdc_sel 3 saturated at 0, so the
rows tdc_span and tdc_period_margin were missed (note on the TDC step at
ff_hot_low). The lock bin and the bubble counts held there. At ff_wcs the
step rose to 11.65 ps, just under the 12 ps of the row, the widest bin
across the lock point was 18 ps against the row's 16 ps, and one reversal
was counted. The fine sweep did not reach both ends of the word there
either, so span_ps was not printed, although 39 steps of 11.65 ps would span
454 ps (note on the TDC at ff_wcs). At ss_bcs every row was met, but the
sweep across the lock point gave 6 reversals, against none at the corners
(note on the TDC reversals at ss_bcs).

## 6. Lags beyond the span

The tdc_slip bench drives the TDC as the top level wires it (REF, FBR and
FBR2 from sg13g2_inv_2 drivers with the top's 8 fF wire loads, 5 fF on each
output, tdc_sel 0, dither 0). FBR lags REF by 1 ns in the first cycle and by
250 ps more in each cycle after, up to 6.25 ns in the 22nd. Each reading is
the register 500 ps after the next REF edge, where the logic's CKR samples
it, and the bench prints the lag, the number of ones and the sign of every
cycle. A saturated word with the early sign counts as wrong_side (row
tdc_slip_wrong_side). A word inside the span is counted apart, as
unsaturated: the register loads asynchronously, and where its load meets the
read the word is part old and part new.

The results on a clean clone of commit ac12d8f (schematic, `signoff sim
signoff/osarq.toml tdc_slip --corner CORNER`) and of the earlier TDC, whose
sign came from an arbiter at the head of the line (commit 0b23858, whose deck
ran 26 cycles to 7.25 ns and counted every reading that was not a saturated
late word), are listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| wrong_side, earlier TDC | 12 | 11 | not run |
| first early word of the earlier TDC (lag) | 4.00 ns | 2.50 ns | not run |
| wrong_side | 0 | 0 | 0 |
| all-zeros words with the late sign (line lost an edge) | 8 | 7 | 5 |
| unsaturated readings | 0 | 1 (ones 6 at 5.00 ns) | 0 |
| done_ns (load after the FBR pin, cycle 0) | 2.37 | 3.18 | 1.77 |
| rearm_ns (line flops' reset release after the FBR pin) | 4.98 | 6.63 | 3.75 |
| CPU of the run (s) | 319 | 284 | 317 |

The tdc_slip bench was also run at the crossing corners of section 5, outside
CI, with `make crossings-tdc_slip` on the circuit and deck of commit ac12d8f
(schematic). This deck, unlike the tdc bench, runs to its end at ss_cold
from its DC operating point (section 5). The figures are listed below.

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| wrong_side | 0 | 0 | 0 | 0 |
| all-zeros words with the late sign | 8 | 8 | 7 | 8 |
| unsaturated readings | 0 | 0 | 0 | 0 |
| done_ns | 3.32 | 2.07 | 2.78 | 2.04 |
| rearm_ns | 7.00 | 4.29 | 5.77 | 4.34 |
| CPU of the run (s) | 847 | 322 | 342 | 319 |

The PFD's own reset takes 0.85 ns at tt after the later edge (1.19 ns at
ss_hot and 0.62 ns at ff_cold, model bench runs of commit ac12d8f,
tdc_pfd_release_ps), so beyond one reference period less that time it
slips a cycle and reads early. A run to 7.25 ns of the PFD before its sign
delay was added (not committed) read early at 7.0 and 7.25 ns at ss_hot. The
band search reads such a word as a slow trial (register description, section
5).

