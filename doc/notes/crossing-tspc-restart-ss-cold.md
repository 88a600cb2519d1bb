# TSPC divider: one restart phase a CK0 period late at ss and -40 C

## 1. Failure

The restart sweep at the slow-and-cold crossing (ss, 1.14 V, -40 C, passives
wcs) gave first_edge_spread_ps = 995 and edge_jumps = 2, against 495 and 1
at the corners and at the other three crossings. first_edge_cycles ran from
14.63 to 16.62, so one of the 100 release phases put the first FB rising edge
one CK0 period later than the phases beside it.

## 2. Cause

A copy of the run's deck that prints first_edge_cycles for every case (ngspice,
154.9 s of CPU) shows which phase moved. Cases 0 to 87 land on one CK0 edge
(15.50 falling to 14.63 cycles), and cases 89 to 99 on the next (15.61 to
15.51). Case 88, the first release after the boundary between the two, gave
16.62 cycles, one CK0 period after case 89. That release meets the CK0
falling edge that samples restart. The likely cause is that the TSPC
sampling stage (rx, ry, hold) resolves a marginal sample so slowly at ss,
-40 C and the low supply that hold is released one CK0 period late. No
other case of the sweep moved. The waveforms of rx, ry and hold were not
read, so this is not confirmed.

## 3. Fix

None yet. The restart may arrive at any phase of CK0, so the resynchroniser
must settle within half a CK0 period at this crossing, or the logic must
discard the first TDC reading after a restart.

## 4. Runs

`make crossing/tspc_restart/ss_cold` (schematic, run folder
build/crossings/tspc_restart-ss_cold, 141.8 s of CPU), and ngspice on a copy
of its run.sp with `print late` added (copy not kept).
