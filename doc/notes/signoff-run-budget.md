# Sign-off run over its simulation budget

## Failure

The clean-clone sign-off run of commit 9457110 (`CI=true bash .ci/run`,
schematic) took 3,833 s of wall time and 398.7 CPU-minutes on a machine
whose yardstick (the deadcheck bench of f1b24c0 at tt, run alone) read
623 s of CPU. At the yardstick that is 57.4 minutes and 358.5 CPU-minutes,
against 50 minutes and 330 CPU-minutes. The run of commit 9e4e9f8 on the
same machine, with the same figures, took 3,983 s and 412.6 CPU-minutes
(59.7 minutes and 371 CPU-minutes at the yardstick). The loop bench took 2,457 and
2,596 s of wall time at tt and ff_cold, 41 and 43 % of its 100 minutes.

The clean-clone run of commit c10e36a, after the TDC's separate PFD and the
tdc_slip bench, took 4,466 s and 473.8 CPU-minutes on a machine whose
yardstick read 551 s: 75.7 minutes and 482 CPU-minutes at the yardstick. The
loop bench took 2,750, 2,532 and 2,833 s of wall time, 46, 42 and 47 % of
its minutes.

Two clean-clone runs of the same code followed on this machine, each with
the yardstick run alone right after it. The run of commit 9145bad took
4,329 s and 452.8 CPU-minutes with the yardstick at 596.6 s (67.7 minutes
and 425 CPU-minutes at the yardstick, the loop bench's ff_cold run at 40.9 %
of its minutes). The run of commit e6c4308 took 3,772 s and 392.5
CPU-minutes with the yardstick at 577.9 s (60.9 minutes and 380
CPU-minutes at the yardstick), with the loop bench at 35.4, 32.8 and 36.8 %
of its minutes. The yardstick does not fully take out the spread between
runs on one machine.

## Cause

1. The loop bench's critical path is its open-loop TDC readings (738 to
   about 830 s of CPU a corner, queued beside the DCO chain) followed by the
   transistor run (1,311 to 1,459 s), which shares the machine with five
   other benches. Removing the power bench's whole-deck run (about 1,190 s)
   and shortening the transistor run by 6 ns did not bring tt and ff_cold
   under 40 %.
2. The deadcheck bench now finds its own codes and starts every copy at the
   start codes, so copies a and b run 198 ns at 5 ps. It takes 633 to 681 s
   of CPU a corner against about 330 s before.
3. The dco bench's sweeps now reach res 128 and its end bands run at the
   kept bias, and the logic bench gained the eight-phase estimate case.
4. The TDC's separate PFD and sign flop add 112 transistors to a block of
   1,022, which the tdc bench, the loop bench's TDC readings and its
   transistor run all simulate. The tdc_slip bench adds 284 to 319 s of CPU
   a corner, the model bench's TDC timing run about 80 s, and the logic
   bench's cases band_far and late_restart_ss_hot about 100 s (runs of
   commit ac12d8f on a loaded machine). In the sign-off run of c10e36a the
   bench table shows about 59 CPU-minutes more than in that of 9e4e9f8
   (deck benches by their wall time): the loop bench about 24, the model
   bench about 14, tdc_slip about 13.

## Fix

Open, and listed in the pending row ci_budget. The levers are a shorter TDC
conversion and reset in the loop bench's readings, copies a and b of the
deadcheck bench running the start codes at a coarser step until the check
window, and the step-1 walk of the deadcheck bench decided inside its own
run.
