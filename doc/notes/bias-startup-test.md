# Bias: supply ramps alone do not exercise the start-up circuit

## 1. Failure

With the start-up transistor xs3 removed, the bias still reached its unit
current after the 20 us and the 1 ns supply ramps at tt and ff_cold, so a ramp
test could not show whether the start-up circuit works.

## 2. Cause

Subthreshold and junction leakage in the PSP model pull the core out of its
zero-current state on their own. With the core forced into that state by
initial conditions (pg at vdd, n1, ns and vbn at 0 V) and a steady supply, the
core without xs3 took 4.6 us to reach half current at ff_cold and 0.14 us at
ss_hot.

## 3. Fix

The bias testbench keeps both ramps and adds a third copy that starts from the
forced zero-current state. startup_ok requires all three to end within 20 % of
the operating-point current and the forced copy to reach half current within
1 us. With xs3 in place that copy reaches half current in 7 ns at ff_cold and
16 ns at ss_hot. The band is 20 % and not tighter because each copy has its
own mismatch (sigma about 6 %).
