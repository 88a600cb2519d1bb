# retimer: operating point at ss and -40 C

## 1. Failure

The retimer testbench at the ss_hot corner with the temperature set to
-40 C (`signoff sim signoff/osarq.toml retimer --corner ss_hot --at
temp=-40`) stops before its first transient. Gmin stepping, source stepping
and the transient operating point all fail, and ngspice reports trouble with
node ck0 at the initial time point. The retimer as it was before its REF
flops moved to the delayed CK180 clock fails in the same way, and the TSPC
divider testbench alone runs at the same crossing.

## 2. Cause

Not found. The retimer holds many TSPC nodes that have no DC path in one of
the clock states, and at -40 C in the slow process their leakage is lowest,
so a floating node is the most likely cause. This was not confirmed.

## 3. Workaround

A copy of the deck that signoff wrote, with uic on both transients, runs at
that crossing. The figures it gives are in the retimer datasheet. The
testbench itself still computes an operating point at every corner of the
table, because the corner figures were taken that way.

## 4. Run

`signoff sim signoff/osarq.toml retimer --corner ss_hot --at temp=-40 -j 1
--out build/signoff/quad-retimer3-ss-cold`, then ngspice on a copy of its
run.sp with uic added (58 s of CPU).
