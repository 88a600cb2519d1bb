# quadrature: spacing read on single-ended edges

## 1. Failure

The quadrature testbench read the phase spacing on the rising crossings of
each lane phase at its own mid-level. A lane's samplers switch where its two
pairs cross zero, I = ph0 - ph180 and Q = ph90 - ph270, on both edges. Read
at those crossings, the same ss_hot waveforms give 4.34 ps in sample 4 and
4.11 ps in sample 1, where the single-ended reading gave 2.71 and 2.63 ps.
The row misses the specification's 3 ps limit at ss_hot on the schematic.

## 2. Cause

An input offset in a pre-driver or lane driver moves the differential zero
crossing of I or Q. The rising crossing moves one way and the falling
crossing the other, so the offset shows as a duty cycle error of the pair.
Each single-ended phase still rises at its own mid-level on time, and the
four rising edges stay close to a quarter period apart. In sample 4 at
ss_hot the four spacings of lane 0 at the pair crossings are -1.5, +2.5,
+3.1 and -4.1 ps from 125 ps (I rise to Q rise, Q rise to I fall, I fall to
Q fall, Q fall to I rise), and they are steady within 0.05 ps from the first
half of the window to the second.

## 3. Fix

scripts/quadrature_post.py now takes spacing_error_ps at the zero crossings
of both pairs of every lane, on both edges, as the largest deviation of the
four mean spacings from a quarter period, worst over the lanes. The former
figure is still printed as se_spacing_error_ps. The worst lane's four signed
spacings and the drift between the two halves of the window are printed
beside it.

## 4. Run

`signoff sim signoff/osarq.toml quadrature --corner C -j 1 --out
build/signoff/quad-base-C` at tt, ss_hot and ff_cold with the buffers as
they were (schematic, 8 samples, 335, 362 and 331 s of CPU). The worst
samples are listed below.

| Corner | At the sampler crossings | Single-ended rising edges |
|---|---|---|
| tt | 2.92 ps, sample 4 | 2.43 ps, sample 1 |
| ss_hot | 4.34 ps, sample 4 | 2.71 ps, sample 4 |
| ff_cold | 2.69 ps, sample 7 | 2.57 ps, sample 7 |

The row now fails at ss_hot on the schematic. The divider and buffers were
not resized here, and the figures of every sample are in the quadrature
datasheet.
