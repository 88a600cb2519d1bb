# TDC: a lost REF edge read a slow band-search trial as fast

## What failed

At ss_hot and ff_cold the PLL did not lock from reset. The band search took
every trial band more than about three bands below the band of 4.0 GHz for a
fast one, cleared its bit and walked down to band 0, and the sequence ended
in cal_fail. tt locked only because its first trial already held 4.0 GHz.

The model bench showed it once its plant converted as the transistor TDC
does (commit 0b23858, `signoff sim signoff/osarq.toml model --corner C -j
1`, model and RTL, TDC timing from the bench's own transistor run): at ss_hot
none of 16 locks from reset locked, each ending in cal_fail at band 0, and at
ff_cold 6 of 16 ended in cal_fail (five at band 0) and the slowest of the
other ten took 21.58 us, so lock_time read the trial limit of 96 us against
20 us. The new tdc_slip bench (FBR slipping later by 250 ps a cycle from
1 ns, schematic) read 11 of 22 words at ss_hot and 12 at tt as all zeros
with the early sign, the first at 2.50 ns of lag at ss_hot and 4.00 ns at tt.

## Cause

The TDC's two phase-detector flip-flops were also its line flops. Their
reset ran through both 40-stage lines, done and the load pulse, and then back
down both lines, so they took no edge until 6.63 ns after the later edge at
ss_hot (4.98 ns at tt). Once FB lagged REF by about 2 ns at ss_hot, the next
REF edge fell inside that window and was lost. The next FB edge then set the
stop side first, and the sign arbiter at the line head called FB early. The
band search decides on the first saturated word of its pull, and an early
word there read as a fast trial.

The plant of the logic and model benches counted REF and FB edges as an
ideal tri-state detector that never loses an edge, the tdc bench swept FBR
only 275 ps late, and the loop bench starts from preset codes, so no bench
saw it.

## Fix

The sign now comes from a separate tri-state PFD of two kit flip-flops on
the same line clocks, reset through a short gate path as soon as both are
set, and a sign flop that samples its start side at each rise of its stop
side. The PFD keeps its side for any lag short of one reference period less
its reset (about 0.85 ns at tt), however many edges the line misses. The
sign flop's data passes a delay of about half the span, so the sign flips
near mid-span: the first plant model of the new PFD, with no such delay, read
an all-zeros word with the late sign where FBR led by about one step more
than the zero, and a trial 4 MHz fast was called slow.

Beyond one reference period less the reset, the PFD itself slips a cycle and
reads early. The band search therefore takes an early word of the pull as
fast only within band_skip (10) cycles of its first watched reading, which a
pull that skips the span meets, and as slow after that, when only a slow
trial can still be pulling.

## Runs

tdc_slip bench on the repaired TDC: no saturated word with the early sign at
any corner (schematic). The model bench and the logic bench's case band_far
at every corner are given in the TDC datasheet and the README.
