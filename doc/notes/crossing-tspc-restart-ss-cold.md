# TSPC divider: one restart phase a CK0 period late at ss and -40 C

## 1. Failure

The restart sweep at the slow-and-cold crossing (ss, 1.14 V, -40 C, passives
wcs) gave first_edge_spread_ps = 995 and edge_jumps = 2, against 495 and 1
at the corners and at the other three crossings. first_edge_cycles ran from
14.63 to 16.62, so one of the 100 release phases put the first FB rising edge
one CK0 period later than the phases beside it.

## 2. Cause

Not confirmed. The release that lands on the CK0 falling edge which samples
restart is the one expected to move, because the TSPC sampling stage
(rx, ry, hold) is slowest to resolve at ss and -40 C at the low supply. The
per-case first-edge times were not printed by the testbench, so which phase
moved was not read.

## 3. Fix

None yet. The restart may arrive at any phase of CK0, so the resynchroniser
must settle within half a CK0 period at this crossing, or the logic must
discard the first TDC reading after a restart.

## 4. Run

`make crossing/tspc_restart/ss_cold` (schematic, run folder
build/crossings/tspc_restart-ss_cold, 141.8 s of CPU).
