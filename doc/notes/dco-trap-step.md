# DCO bench time step and bit weights

## 1. Failure

The first dco bench runs with interleaved base windows gave bit weights that
did not scale with the bits. At ss_hot, weights of 1, 2 and 16 LSB read 74, 99
and 141 kHz. One tt run also stopped at 60.04 ns with "timestep too small" on
vdda#branch, 40 ps after a fine bit edge, and the same deck with xmu=0.45
stopped at 20.1 ns on the first fine edge. With trtol=40 the ff_cold run still
stopped at 35.1 ns, on the first fine edge, at the internal source node of a
fine PMOS capacitor (rfmode=1).

## 2. Cause

The simulator shortened its step wherever fine capacitors sat in accumulation,
so the windows with a bit set ran at an rms step of 4.61 to 4.64 ps and the
base windows at 4.67 to 4.68 ps. On a 4 GHz tank the trapezoidal slowdown is
(w h)^2 / 12, about 0.12 % at 5 ps, so that difference moves the frequency by
about 30 ppm (120 kHz), far above a 25 kHz step.

## 3. Fix

The bench sets trtol=40, which keeps the step near 5 ps and also carried the
tt deck past both fine edges that had failed. The ff_cold stop was not cured by
tolerances. The bench once carried rshunt=1e9, with which the ff_cold deck
passed the edge at 35 ns but stopped at 40.1 ns on the next fine edge, again at
an internal node of an rf-mode PMOS capacitor. The fine units now use the plain
PSP model (rfmode=0), whose only nodes are the four terminals, and rshunt is
gone. The ff_cold run then completed in about 7 minutes of CPU. The gate bias
of the array changed in the same run (see the note on the fine-array bias), so
which of the two changes cured the stop was not separated. The post script
removes the slowdown of each window from its own time steps, using the phase
advance 2 atan(w h / 2) of a trapezoidal step on a lossless LC. After both
changes the weights at ss_hot read 452, 256, 111, 55, 27 and 22 kHz for 31, 16,
8, 4, 2 and 1 LSB. The 1 LSB weight still carries about 8 kHz of error, which
is the resolution of a 4 ns window (see the note on the fine step for how the
small bits are now derived).

## 4. Runs

The evidence came from `signoff sim build/dev/dco.toml dco --corner tt`, its
run deck rerun with `.option xmu=0.45` and then `trtol=40`, and from the
ss_hot run of the same configuration, with `python3 scripts/dco_post.py
--segments` on each waveform file. The cure was shown by `signoff sim
build/dev/dco2_ff.toml dco --corner ff_cold`.
