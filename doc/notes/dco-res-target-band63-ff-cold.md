# DCO: target code below the window at band 63, ff_cold

## 1. Failure

At ff_cold, band 63, bias 7, the swing at res 154 is 0.775 V against the
0.756 V target, so the code at the target lies below the 154 to 869 window
of the row dco_res_target_band63. The bench printed 154 and the row passed,
because the sweep ended at 154 and the code search returned the lowest code
swept whenever its swing was still above the target. With the sweep taken
on to res 128 (0.634 V) the bench prints 150.5 and the row is missed.

## 2. Cause

Before the fifth bias redesign the same point read 166 (DCO datasheet,
section 5), already close to the window's end, so the redesign moved it by
about 16 codes. ff_cold at band 63 is the case of the highest tank
resistance with the fastest devices (note on the DCO resistor range).

The bench hid the miss for two reasons. The sweeps stopped at the window's
own end, and the search held a target beyond the sweep at the sweep's end.

## 3. Fix

Bench: every resistor sweep now reaches past both ends of the window (1023
and 128), and a target beyond a sweep is read on the line through the two
end codes on that side, so it lands beyond the sweep. A SAR trial outside
the swept codes fails the bench.

Design: none yet. The current at res 154 must fall by a few percent at
ff_cold without moving band 0 at ss_hot past 869, for example by a weaker
LSB branch of the source-resistor DAC. At the bias that step 1 keeps at
the 4.0 GHz band (bias 1) the same band reaches the target at res 376.

## 4. Run

`signoff sim signoff/osarq.toml dco --corner ff_cold -j 1 --out build/new-ff_cold`
at commit 6b8ad94 (schematic). The swings at res 154 and 128 were read from
that run's data file with the bench's own sweep_rows, since that commit did
not yet print them.
