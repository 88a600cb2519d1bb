# Loop, model and closed-loop benches

## 1. Loop

The logic reads the registered TDC word at each rising CKR edge, one
reference cycle after its conversion. The error in TDC steps, less the zero
reading, is clamped at half a DCO period and drives a PI filter whose output
is the 10-bit fine code. Both gains are normalised by K = G / P, where G is the
fine gain register (reference frequency over the DCO gain per fine LSB) and P
the DCO period in TDC steps, so the loop gain does not follow the MOS
capacitors or the TDC step over the corners. The proportional term acts one
cycle after the reading and the integral term three cycles later still,
because the logic keeps the integral arithmetic off the path from the word to
the fine code.

The loop constants are listed below.

| Quantity | Value |
|---|---|
| alpha | 2^-4 |
| rho | 3 x 2^-13 |
| Latency, proportional term | 1 reference cycle |
| Latency, integral term | 4 reference cycles |
| Error clamp | half a DCO period |
| Bandwidth and peaking, ideal normalisation | 1.48 MHz, 0.61 dB (model) |

## 2. Model

The model in `osarq/model.py` is the sampled loop of section 1 written as its
difference equation. The model bench measures the fine gain of the DCO and
the zero and period readings of the TDC at the corner, forms G and P as the
registers hold them, and evaluates the reference-to-output transfer for its
bandwidth and peaking. It prints the remaining gain error of the
normalisation as `gain_error_pct`.

## 3. Closed-loop benches

The whole transistor deck (every analog block, 1,473 transistor instances,
logic in d_cosim) needs about 18 s of CPU for each simulated ns at a 5 ps
step, about 3.5 hours for the 80 reference cycles of the lock row. The
specification's two-run scheme therefore replaces it, and the loop bench runs:

1. Open-loop runs of the DCO with its loads, which find the coarse band and
   fine code for 4.0 GHz and the fine gain, and open-loop TDC readings at
   tdc_sel 0 to 3, which give the zero, P and the offset of the REF path.
2. The settling run: the TDC on transistors and the logic in d_cosim, with a
   behavioural DCO, dividers and retimer (`benches/dco_behavioural.sv`) fitted
   to the open-loop DCO runs. It holds lock for 8 reference cycles, moves REF
   later by 100 ps and runs 72 more. Its `settle_error_ps` is the largest
   deviation of the REF-to-FBR edge time over the last 32 cycles from its
   value before the shift.
3. The transistor run: every analog block on transistors and the logic in
   d_cosim, started in lock from the preset codes, 10 reference cycles with
   REF moved later by 100 ps after the second. It prints the edge counts, the
   fine code correction (negative is the right sign for a later REF), and
   `agreement_pct`, the largest difference between its REF-to-FBR response and
   the model's, sampled each cycle, as a share of the shift. The lane duty
   cycle and deterministic jitter come from its last five cycles.

The DCO amplitude codes are preset until the calibration logic is in the loop:
the (bias, res) pair that gives the 0.72 V differential peak at band 32 in the
DCO's swing sweep of each corner, and the strongest pair at ss_hot, where the
target is out of reach.

The Icarus shim of d_cosim cannot step back when ngspice rejects a time point
just after a logic event. It prints a time-reversal message and goes on with
the logic a rejected step, a few ps, ahead. The benches count these messages
and print them as `settle_shim_reversals` and `transistor_shim_reversals`;
every other error fails the run.
