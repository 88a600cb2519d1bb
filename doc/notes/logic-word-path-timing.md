# Logic timing: TDC word to fine code

## What failed

The first loop filter computed the fine code in one combinational path: count
of ones, error clamp, a 19 by 11 bit multiply by K, the integrator add and
the code clamp. Mapped to the slow library (1.08 V, 125 C) by Yosys and ABC
and timed with OpenSTA at 8 ns, with the TDC word valid 3 ns after CKR, the
path arrived at 36.7 ns (slack -28.9 ns).

## Cause

The word reaches the logic from the TDC's done strobe, 1 to 3 ns after REF,
and must change the fine code at the next CKR edge to keep one cycle of loop
latency. That leaves about 4.8 ns, and the arithmetic was a chain of ripple
adders and a multiplier.

## Fix

The word path was reduced to the count of ones (a balanced tree), two 8-way
selects from tables of multiples of the count weight, one Kogge-Stone add and
the code clamp. The sums of the integrator with the low-digit table, and the
clamped cases, are formed from registers while the word is on its way. The
clamp at half a period is decided by comparing the count with registered
thresholds. The integral increment uses the same radix-8 tables, and the
count is kept, multiplied and added on three successive edges. The integral
term therefore reaches the code three cycles after the proportional term,
which moves the linear loop from 1.51 MHz and 0.59 dB to 1.48 MHz and
0.61 dB (the loop bench fits 1.47 MHz and 0.61 dB to the RTL).

## Run

`scripts/logic_sta.sh` maps the logic to the slow library, resizes it with
OpenROAD without placement, and gives a word path slack of -5.41 ns and a
register-to-register slack of -0.30 ns. Timing is therefore not closed. About
4.5 ns of the word path is the count of ones, and the result moves by about
1 ns from one synthesis of an equivalent structure to the next. Two ways out
need a decision on the loop: the fine code can be registered on the CKR
falling edge, which gives the word path about 9 ns and moves the linear loop
to 1.54 MHz and 0.62 dB, or the TDC done strobe can come earlier. The
OpenROAD flow has not been run.

## Constraint

CKR is REF sampled on CK270, so before lock one CKR period in about sixteen
is one CK270 period short (7.5 ns with the DCO at 3.99 GHz). The script now
times CKR at 7.4 ns with a 5 % late derate. A run of `sh scripts/logic_sta.sh`
under that constraint gave a word path slack of -6.47 ns and a
register-to-register slack of -1.29 ns, so timing is further from closed than
at 8 ns.
