# DCO band overlap at ss_hot

## 1. Failure

The first ss_hot run of the dco bench read a band overlap of -54 %, a gap
between band 32 at fine 1023 (3.8655 GHz) and band 33 at fine 0 (3.8730 GHz).
The same run put the coarse LSB (band 33 against band 32) at 21.3 MHz and
bit 1 (band 34) at 23.0 MHz, while bits 2 to 4 gave 11.7 to 12.6 MHz per LSB.

## 2. Cause

The measurement, not the bank. Band 33 followed band 31, a change of five
coarse bits, and each coarse segment was 6 ns long. After the 4 ns allowed for
the switch nodes, only a 2 ns window (8 cycles) was left, while the output
level was still recovering from the five switches. The fine-array bias offset
of that run (see the note on the fine-array bias) was also still present.

## 3. Fix

The coarse segments of the bench are now 9 ns long, which leaves a 5 ns window
after the same 4 ns of settling. With this and the stiff fine-array bias, the
coarse LSB at ss_hot reads 13.9 MHz against 12.0 MHz for bit 1 and 12.2 to
13.2 MHz per LSB for bits 2 to 4, and the overlap of bands 32 and 33 is 29.6 %.
Both changes were made in the same run, so their shares were not separated.
The superposition error, the largest difference between a directly measured
band edge and the one built from single-bit changes, fell from 11.9 MHz to
5.4 MHz.

## 4. Runs

`signoff sim build/dev/dco.toml dco --corner ss_hot` showed the failure and
`signoff sim build/dev/dco2_ss.toml dco --corner ss_hot` the fix, each with
`python3 scripts/dco_post.py --segments`.
