# Peak detector: low reference slower than a 1 mV band at ss_hot

## 1. Failure

The first run of the dead-tank check testbench at ss_hot (`signoff sim
signoff/osarq.toml deadcheck --corner ss_hot -j 1 --out
build/signoff/deadcheck-ss_hot`, schematic) stopped with "vref did not
settle before the last edge". The bench asked vref, read just before each
clock edge, to stay within 1 mV of its value before the tank was stopped,
and low had risen only 40 ns earlier.

## 2. Cause

When low rises, vref falls by about 120 mV, and only its 250 fF hold
capacitor and bleed pull it down, because the replica follower turns off.
The approach is an exponential of about 19 ns at ss_hot, so vref needs about
five time constants to come within 1 mV. Before the stop, vref read 32, 7.2
and 1.6 mV above its last value 8, 16 and 24 ns after low rose.

## 3. Fix

The low read does not need a 1 mV reference. Its smallest margin is that of
a stopped tank, about 28 mV at ss_hot in the same run, so the bench now
takes the low reference as settled within 5 mV and prints the margins of
both reads. The same run's data, measured again with the committed script
(`python3 scripts/deadcheck_bench.py --measure
build/signoff/deadcheck-ss_hot/spec/deadcheck/ss_hot 1.14`), gave a low
reference settled 24 ns after low rose.
