# TDC: no operating point at ss and -40 C

## 1. Failure

The tdc testbench at the slow-and-cold crossing (ss, 1.14 V, -40 C, passives
wcs) stopped before its transient. Dynamic and true gmin stepping, source
stepping and the transient operating point all failed, the last iteration
left vddd at nan, and every row of the bench (tdc_step, tdc_span,
tdc_period_margin, tdc_lock_bin, tdc_lock_bubbles) was reported as not
measured. The run took 174.9 s of CPU before it gave up.

## 2. Cause

Not found. The retimer testbench fails in the same way at the same corner
(note on the retimer operating point at ss and -40 C), and both blocks hold
dynamic nodes with no DC path in one clock state, whose leakage is lowest in
the slow process when cold. The TSPC divider testbench, which has fewer such
nodes, finds its operating point there after source stepping.

## 3. Workaround

None run. The retimer's workaround, a copy of the deck that signoff wrote with
uic on the transient, was not tried on the TDC for lack of time. The tdc
deck starts with its clocks at rest, so a uic start would need the settling
of the first reference cycles checked before any figure is read.

## 4. Run

`make crossing/tdc/ss_cold` (schematic, run folder
build/crossings/tdc-ss_cold).
