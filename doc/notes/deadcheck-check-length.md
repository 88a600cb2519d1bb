# Dead-tank check testbench held pd_low for a third of the logic's check

## 1. Failure

The deadcheck testbench of commit f1b24c0 raised pd_low of copy a for four
CKR cycles (26 to 58 ns) and took the last of four reads as the check's
read. The logic's running check holds pd_low for low_wait + 1 cycles, 96 ns
at the reset value 11, and reads comp once, on the decision taken 64 ns
after pd_low rose. The phase hit and frequency step of the testbench were
therefore those of a check a third as long as the logic's.

## 2. Cause

The testbench counted the check in reads (four) instead of taking its length
from the register block, and low_wait was already 11 when the testbench was
written.

## 3. Fix

The testbench now reads LOW_WAIT_RESET from the register block, holds pd_low
of copy a from the CKR edge at 18 ns for low_wait + 1 cycles, and takes
check_read at the edge where the logic samples comp. Copy c's pd_low is the
same check, and its stopped read is the check's own read. A unit test ties
the deck's pd_low span to the register value.

In the tt run of the repaired testbench (`signoff sim signoff/osarq.toml
deadcheck --corner tt --out build/deadcheck-tt2`, commit 23f7249,
schematic) the edge shift rose to 0.124 ps while vref fell, stayed between
0.115 and 0.124 ps while pd_low was high, and fell back to 0.008 ps 12 to
16 ns after pd_low fell, as in the four-cycle check. The phase hit read 0.0004 ps against
0.0003 ps. The mean frequency step over the check read -5.1 kHz against
-15.4 kHz, because the same shift now spreads over 96 ns instead of 32 ns.
