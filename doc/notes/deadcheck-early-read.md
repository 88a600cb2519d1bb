# Dead-tank check testbench read before its threshold had settled

## 1. Failure

In the sign-off run on a clean clone of commit 1f7d228 (schematic) the
running read of the deadcheck testbench was 0 at ss_hot, so
deadcheck_running_read failed there. Copy c, the DCO at its smallest
calibrated swing with pd_low raised, swung 0.569 V before its stop, 0.83 of
the 0.684 V target, and was still rising to 0.632 V at the end of the run.
The first read that the testbench counted, at the CKR edge at 26.08 ns,
returned the decision latched at 18.08 ns, before vref had settled. At tt
and ff_cold the same rule passed only because the first edge fell just
outside the counted window.

## 2. Cause

1. Reads were counted by time, from the edge at which vref had settled to
   the stop. The value sampled before an edge is the decision of the edge
   before it, so the first read in that window was a decision latched
   before vref had settled.
2. Copy c started from rest at its working codes. At weak codes the
   class-C core builds up its swing slowly, so the tank was still growing
   when it was read and when it was stopped.
3. The codes came from the logic bench's plant fixture, a committed table
   of another bench's runs, whose step-1 reads were themselves taken on
   unsettled swings (design review, section 6, F4).

## 3. Fix

1. Reads are picked by CKR edge. The testbench finds the edge from which on
   vref stays within 5 mV of its value before the stop, and counts only the
   reads of the decisions latched at that edge and after it, up to the
   stop. A run with no such read fails.
2. Every copy starts at the start codes (bias 7, res 1023) from the 64 fC
   kick and takes its working codes just after the CKR edge at 10 ns, as
   the logic does when its search ends. The swing then falls by about 30 %
   and settles with a time constant of about 30 ns at ss_hot, so copy c
   lowers its threshold after the edge at 122 ns and copy a after the edge
   at 82 ns.
3. The slope of the swing is printed and bounded. A read of copy c, or copy
   a's check read, on a swing that moves by more than 0.02 % a ns over the
   16 ns before its decision fails the testbench. The bound is the dco
   bench's own.
4. The codes come from the testbench's own run. A survey at the start codes
   places 4.0 GHz, a walk reads step 1's codes at that band, and a sweep
   reads resistor codes at the bias that step 1 keeps. The plant's copies
   of amp_cal's binary search and SAR pick the codes, and the frequency at
   the calibrated codes gives the copies' band and fine code. A weak code's
   swing read 40 ns after its step still lies 5 to 10 % above where it
   settles, so each code is taken at the crest that an exponential fit of
   its cycle crests approaches.
5. The testbench prints vpk - vref at each counted decision (the least is
   running_margin_mv) and the time from the settled edge to the first
   counted read.

## 4. Runs

The repaired testbench ran at every corner, one corner at a time
(`signoff sim signoff/osarq.toml deadcheck --corner CORNER -j 1 --out
build/deadcheck-CORNER`, commit c1c353b, schematic). Its figures are in
the peak detector datasheet, sections 4.2 and 5, and the main ones are
listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias, res, res_low | 2, 630, 599 | 2, 771, 731 | 1, 809, 761 |
| running_swing_share | 0.954 | 0.961 | 0.948 |
| low_settle_ns | 16.0 | 16.0 | 16.0 |
| slope of the swing over the reads (% a ns) | -0.0061 | -0.0120 | -0.0051 |
| running_reads | 2 | 2 | 2 |
| running_read | 1 | 1 | 1 |
| running_margin_mv | +99.7 | +89.8 | +106.1 |
| stopped_read, the logic's read 32 ns after the stop | 0 | 0 | 0 |
| check_swing_slope_pct_ns | -0.0068 | -0.0119 | -0.0057 |
| phase_hit_ps | 0.0072 | 0.0066 | 0.0341 |
| CPU time (s) | 716 | 728 | 793 |

A first cut read each search code 40 ns after its step. At tt it kept
bias 1, where the swing settled at 0.84 of the target, and copy a's check
was read on a swing falling by 0.030 % a ns, so the testbench failed (run
deadcheck-tt-try1, commit fb2d015). Each code is now taken at the crest
that a fit of its cycle crests approaches, and tt keeps bias 2.
