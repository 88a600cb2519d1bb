# Calibration took a stopped SAR trial at bias 7 for a dead DCO

## 1. Failure

With a dead read inside a search counted as below, the first cut of the rule
still took a dead read as a dead DCO whenever the bias code equalled its
start value. A resistor trial that stopped the tank after step 1 had ended
at bias 7 therefore restarted the sequence instead of counting as below. It
was found by reading the change, before any run of the bench hit it: no
nominal calibration run ended step 1 at bias 7.

## 2. Cause

The check meant "at the start codes" but compared only the bias code, which
step 2 also holds at 7 when step 1 ends there.

## 3. Fix

The dead-DCO case now holds only for the first trial of step 1 (mode and
bias code together) and for the last resistor trial. The wrapper test
test_wrapper_goes_on_after_a_stop_at_bias_7 (swing model with step 1 ending
at bias 7 and the SAR's first trial stopping the tank) fails on the first
cut and passes on the fix.
