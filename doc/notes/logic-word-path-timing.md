# Logic timing: TDC word to fine code

## 1. What failed

The loop logic is clocked by CKR, which is timed at 7.4 ns with a 5 % late
derate, and the TDC word is valid 3.0 ns after the CKR edge. The word had to
reach the fine code at the next edge through the count of ones, the clamp,
two radix-8 selects, one Kogge-Stone add and the code limits. The first
filter, with a multiplier and ripple adders in that path, arrived at 36.7 ns
at 8 ns. The radix-8 version that followed still failed. The last run of
`sh scripts/logic_sta.sh` before the fix gave these figures.

| Path                       | Slack (ns) | Worst path                                   |
|----------------------------|-----------:|----------------------------------------------|
| TDC word to register       |      -6.33 | count of ones, selects, add, fine code       |
| Register to register       |      -1.46 | integrator add and rail compare to rail_high |

## 2. Cause

About 5 ns of the 4.2 ns left to the word went to the count of ones alone.
Register-to-register paths failed because Yosys and ABC map every adder close
to ripple form. ABC sees an unbuffered fanout of 52 on the count and puts its
own worst path at 9.7 ns, so the `-D` target never takes effect (3.0, 6.85
and 7.4 ns give the same netlist) and every other path is relaxed to that
length. Adding ABC's own buffering and sizing improved the register slack by
only about 0.7 ns, so the script was left unchanged and the fix is in the
RTL.

## 3. Fix

The proportional path now takes two CKR cycles, and the integral term still
reaches the code three cycles after the proportional term. The word cycle only
counts groups of eight bits, adds them in pairs and reduces the pairs to
carry-save form. The following table gives the stages, with edge 0 as the
first edge after the word.

| Edge | Registered                                                       |
|-----:|------------------------------------------------------------------|
|    0 | count_sum and count_carry, all-zero and all-one flags, PFD sign  |
|    1 | fine code, error, count, sat flags, increment in carry-save form |
|    2 | increment_kept, saturated to 28 bits                             |
|    3 | integrator, rail flags                                           |
|    4 | first fine code that contains the integral term                  |

In the second cycle the count is one 6-bit add. The sums of the integrator
with the low-digit table, and the codes and thermometers of the clamped cases,
settle from registers while the count forms. The add after the selects is a
carry select at the top code bit, and each upper half decides its own code
limits before the lower carry picks one. The thermometer of the fine code is
decoded before the final select.

An increment beyond 28 bits takes the integrator to a rail from any value in
range, so it is saturated to 28 bits. The integrator add is then 30 bits wide,
and the rails behave as before. The increment add is a carry select at
bit 20, with the saturation decided on each upper half. The products of the
coefficients with rho_mult are formed in two register steps, so the tables
change one edge later after a coefficient write.

The loop acts only on words read after the first enabled edge. Such a word
stays in the count registers for one more edge, so the code and the integrator
now wait for words_valid, which is set one edge after running. The port lists
are unchanged. The following signals move by one edge relative to the word:
ones, clamp_high, clamp_low, error, count, sat_low, sat_high, rail_low and
rail_high. fine_code changes at the second edge after the word's edge, and
k_gain and k_busy are unchanged.

## 4. Loop

With the proportional term two cycles late and the integral term three cycles
after it, the linear loop with alpha = 2^-4 and rho = 3 * 2^-13 has a
bandwidth of 1.60 MHz and 0.63 dB of peaking, against 1.48 MHz and 0.61 dB
with one cycle. The loop testbench fits its linear model to the RTL and gives
these figures.

| Figure                    | Value |
|---------------------------|------:|
| Fitted loop gain          |  1.00 |
| Model error (ps rms)      |  1.45 |
| Bandwidth (MHz)           | 1.605 |
| Peaking (dB)              |  0.63 |
| Settled deviation (ps)    |  0.77 |
| Lock wander (ps)          |  0.73 |
| Code after acquisition    | 472.5 |

The cosim smoke deck samples the fine code at fixed times. One more cycle of
lag leaves one cycle less of integral ramp at 399 ns, so fine_down is 454
instead of 453, and coarse (30) and fine_up (579) are unchanged.

## 5. Run

`sh scripts/logic_sta.sh` was run twice on the logic with the sequencer,
calibration, band search, lock detect and FB monitor modules in place, with the
same result.

| Path                 | Slack (ns) | Worst path                                 |
|----------------------|-----------:|--------------------------------------------|
| TDC word to register |      +0.98 | word to count registers                    |
| Register to register |      +0.01 | integrator through the word path to fine_t |

Timing is met, but the register margin is small. Several paths in the loop
filter are within 0.1 ns (count registers and integrator to the fine
outputs, and the increment add), and equivalent structures move the result
by up to 1 ns. The OpenROAD flow with placement has not been run.
