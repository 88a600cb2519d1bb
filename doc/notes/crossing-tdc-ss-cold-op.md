# TDC: step over 12 ps at ss and -40 C

## 1. Failure

At the slow-and-cold crossing (ss, 1.14 V, -40 C, passives wcs) the TDC's
mean step is 16.27 ps, over the 12 ps of the row tdc_step, so tdc_step is
missed at that crossing. The widest code bin across the lock point is 18 ps
against the 16 ps of tdc_lock_bin, so that row is missed too. The coarse
sweep did not reach both ends of the word, so span_ps was not printed and
tdc_span was not measured. The period margin (6 steps), the bubble counts
(0), the lock reversals (0) and the saturated words' sign (0 errors) were
met. The figures are of the TDC with its PFD sign (commit ab5616e, schematic)
and come from a run that starts from a supply ramp (section 4).

The tdc deck as committed gives no figure at this crossing. On the TDC before
its PFD sign, ngspice found no operating point: dynamic and true gmin
stepping, source stepping and the transient operating point all failed, the
last iteration left vddd at nan, and the run gave up after 174.9 s of CPU.
On the present TDC ngspice finds the operating point after dynamic gmin
stepping, but the transient had not finished when signoff stopped it after
30 minutes (1,802 s of CPU), where a run from the ramp takes 651.8 s.

## 2. Cause

The step: the wcs rhigh resistor at the input of each slow-line inverter is
high, -40 C raises it further through its negative temperature coefficient,
and the slow process slows the inverter it drives, so all three lengthen the
step. The specification's corners pair wcs with 125 C, where the temperature
pulls the resistor down again; this crossing does not. It is the mirror of
the ff_hot_low crossing (note on the TDC step at ff_hot_low), where the same
three effects shrink the step to 6.40 ps.

The DC start: its cause was not found. The retimer testbench fails to find its operating
point at the same corner (note on the retimer operating point at ss and
-40 C), and both blocks hold dynamic nodes with no DC path in one clock
state, whose leakage is lowest in the slow process when cold. Why the
transient from the operating point that ngspice now finds runs so slowly
was not examined.

## 3. Fix

None yet. The step must stay under 12 ps here and give at least 250 ps of
span with 3 steps of margin at ff_hot_low. The two crossings' steps are
16.27 and 6.40 ps, a ratio of 2.54, where a step under 12 ps that still
spans 250 ps in 39 steps (6.41 ps) allows 1.87. Either a step whose
resistor tracks the inverter delay rather than the corner pairing, or more
stages, is needed. The row crossing_tdc of signoff/pending stays listed.

## 4. Run

The run of the committed deck: `make crossing/tdc/ss_cold` at commit
ab5616e (schematic, run folder build/crossings/tdc-ss_cold), stopped after
30 minutes.

The figures: the same target on a copy of commit ab5616e whose
benches/tdc.sp has three lines changed: the supply `vdd vddd 0 pwl(0 0 0.5n
{vdd})`, `uic` at the end of the `.tran` line, and
`let half = v(vddd)[length(v(vddd)) - 1]/2` (schematic, 651.8 s of CPU). Its
DNL and read check are not read (TDC datasheet, section 5).

Two copies before it read no figure. Each ramped the supply with uic, and
the second also held the clear until 0.8 ns. The deck takes its half-supply
threshold from the supply at time 0, which the ramp sets to 0 V, so every
edge was timed at 0 V, and both runs ended with ngspice's exit code -11.
