# Dead-tank check testbench above its CPU budget

## 1. Failure

The simulation budget gives the deadcheck testbench 4 CPU-minutes a corner
at the yardstick, 239 s on the machine of its runs. With the check as the
logic runs it, the testbench took 313, 336 and 313 s of CPU at tt, ss_hot
and ff_cold (`signoff sim signoff/osarq.toml deadcheck --corner CORNER
--out build/deadcheck-RUN`, commits 23f7249 and 57a2893, schematic),
against 558 s for the testbench of commit f1b24c0 at tt.

## 2. Cause

The logic holds pd_low for 96 ns, and the phase hit is read 16 to 20 ns
after it falls, so copies a and b each run 134 ns at a 5 ps step. One copy
with the divider core costs about 0.9 to 1.1 s of CPU per simulated ns,
most of it in the evaluation of its PSP devices. 130 of the DCO's 248
transistors are the kit cells on its code inputs, which hold still in this
testbench but are evaluated at every step like the rest. The two copies
alone take 240 to 285 s, and copy c adds about 50 s at a 10 ps step.

## 3. Fix

Not fixed. The testbench runs each copy alone, drops what the divider
drives, starts from the working codes and runs copy c at 10 ps, which
brought it from 558 s to 313 s at tt (peak detector datasheet, section
5.1). Looser Newton tolerances for copies a and b were not tried. They
would need a run at both tolerances to show the hit unchanged.

## 4. Since the early read

The repair of the early read (note deadcheck-early-read) starts every copy
at the start codes, runs copies a and b 198 ns and copy c 202 ns, and adds
the testbench's own search for its codes. The testbench now takes
716 to 793 s of CPU a corner (peak detector datasheet, section 5.2), about
twice its cost at commit 57a2893. Not fixed.
