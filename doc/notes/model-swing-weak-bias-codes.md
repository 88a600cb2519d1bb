# Model bench: the weakest bias codes stop or settle slowly at res 840

## 1. Failure

The first cut of the model bench's swing run walked the bias code from 7
down to 0 at res 840 and then went straight to the resistor sweep at the
bias that step 1 keeps. At tt (band 35, fine 512, light deck, 20 ps) bias 0
stopped the tank, so the sweep's first code (bias 3, res 1023) started from
a dead tank. Its swing was still 2 % below its final value 30 ns into the
42 ns segment and rose by 0.17 % a ns over the reading window. The codes
below res 256 at bias 3 stopped the tank as well, and the bench failed on
the reading of the next one.

## 2. Cause

At res 840 the weakest gate-bias codes leave the core close to its start
limit. Bias 0 does not sustain the oscillation at tt and ss_hot, and bias 1
and 2 move towards their final swing with time constants of about 7 to
8 ns from a swing 10 % above it, so they do not settle to 0.5 % within a
42 ns trial. Step 1's binary search tries bias 1 and 2 at every corner
(trials 7, 3, 1, 2), and the walk reads them as follows.

| Corner | Bias 2 (V, % a ns) | Bias 1 (V, % a ns) | Bias 0 |
|---|---|---|---|
| tt | 0.674, -0.116 | 0.434, -0.298 | stopped |
| ss_hot | 0.568, -0.166 | 0.299, -0.655 | stopped |
| ff_cold | 0.716, -0.057 | 0.522, -0.108 | 0.298 V, -0.276 |

Both codes lie well below the target (0.720, 0.684 and 0.756 V), so the
search's decisions do not depend on how far they settle. At ss_hot bias 1
reads within 1 mV of the plant's low threshold (0.30 V) and still falls, so
whether the logic reads a dead tank after that trial is not settled by this
run.

## 3. Fix

The start codes now run for 10 ns after the walk, as the logic's kick
after a dead read does, and the sweep starts from a running tank. The
sweep stops at res 256, because step 2 keeps a code below 840 and its
trials never pass 896. A code whose swing reads below 0.1 V is a stopped
tank and enters the plant as zero, and the bench prints the number of
codes that stopped (`swing_stopped_codes`) and of those whose swing was
still outside 0.5 % of its final value when the reading window began
(`swing_unsettled_codes`). The DCO itself is unchanged.

## 4. Run

`signoff sim signoff/osarq.toml model --corner C -j 1 --out
build/model-C` at commit 71c6a50 (schematic), and the first cut by hand on
the same deck at tt.
