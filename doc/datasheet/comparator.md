# Comparator: preamplifier and StrongARM latch

## 1. Design

The comparator decides whether vpk is above vref at each rising edge of CKR
(125 MHz) and holds the answer until the next edge. A static PMOS
preamplifier takes the inputs. Its pair (w = 16 um, l = 0.75 um, four
fingers) sets the offset, and its rppd tail (about 15 kOhm) and loads (about
40 kOhm) give a gain of about 6 at an output common mode near 0.35 V. A PMOS
StrongARM latch (pair w = 8 um, l = 0.5 um) follows, reset to ground while
the clock is low, and a NOR SR latch of kit cells holds the result. clk
enters through three kit inverters, and out is driven by a kit buffer.

The preamplifier is there to keep the latch's kickback off the detector hold
nodes (see the note on kickback). It draws about 20 uA from vdda.

## 2. Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | vpk and vref of the peak detector |
| clk | input | CKR, rising edge samples |
| out | output | 1 when inp was above inn at the last rising edge |
| vdda, vss | supply | 1.2 V analog supply and ground |

## 3. Offset budget

The amplitude budget of the comparator is 2 % of the target (3 sigma). The
detector moves vpk - vref by 0.34 V per volt of differential amplitude, so
2 % of 0.72 V is 4.9 mV at the comparator and the sigma must stay below
1.6 mV. From the kit's delvto mismatch the preamplifier pair alone gives
0.9 mV. The latch devices add their own offset, divided by the preamplifier
gain. With l = 0.25 um in the latch an 8-seed run gave 1.74 mV, so every
latch device moved to l = 0.5 um (see section 4).

## 4. Results

The testbench drives both inputs through 10 kOhm onto a 250 fF cap_cmim each,
like a detector hold node, at a common mode of 0.5 V. After three decided
edges the differential input ramps from -8 mV to +8 mV over 80 clock cycles
(0.2 mV a cycle). offset_mv is the input at the pins at the edge where out
first rises, and clk_to_out_ps the slower of the two decided edges (about
12 mV overdrive, clk at 50 % to out at 50 %). The figures come from
`signoff sim build/dev/comparator.toml comparator --corner CORNER` on the
schematic.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| offset_mv | -0.06 | -0.07 | -0.07 |
| clk_to_out_ps | 1600 | 2339 | 1201 |
| CPU time (s) | 64 | 67 | 68 |

An 8-seed mismatch run at tt (`--samples 8`, CPU 562 s in all) gave the
offsets below, in mV.

| Seeds 1 to 8 | Mean | Sigma | 3 sigma in amplitude |
|---|---|---|---|
| -1.52, 0.11, -2.27, 0.97, -0.05, -2.30, -0.66, -2.05 | -0.97 | 1.24 | 1.5 % of 0.72 V |

The same seeds with l = 0.25 um in the latch gave a sigma of 1.74 mV (2.1 %).
With the larger latch, clk_to_out_ps ranged from 1479 to 1717 over the seeds.
Eight seeds fix the sigma only to about 25 %, so the 2 % budget is met with
little margin.

Run once outside signoff at two crossed corners (models combined by hand),
the comparator gave an offset of -0.07 mV and 1940 ps at ss, wcs, -40 C and
1.14 V, and -0.05 mV and 1642 ps at ff, bcs, 125 C and 1.14 V.

## 5. Thirty seeds

`make amplitude-mc` runs benches/comparator_mc.sp, the same comparator and
input network with a shorter ramp (-6 to +6 mV over 30 cycles, 0.4 mV a
cycle), for 30 mismatch seeds at tt and ss_hot (schematic, run folders
build/signoff/amplitude-mc-comparator-tt and -ss_hot). offset_mv is the
input at the pins at the clock edge that made the first rising output, and
flip_latency_ps runs from that edge to the output. The overdrive there is
under 0.4 mV, so it is the slowest decision that the logic will see. The
results are listed below.

| Figure | tt | ss_hot |
|---|---|---|
| offset_mv, least and greatest | -2.17, +3.44 | -2.58, +3.84 |
| offset_mv, sigma | 1.51 | 1.87 |
| flip_latency_ps, least and greatest | 1790, 2171 | 2457, 3144 |
| CPU time, 30 seeds (s) | 344 | 386 |

The sigma is above the 1.24 mV of the eight-seed run and above the 1.6 mV
that the 2 % budget allows at ss_hot, where the detector slope is 0.32 V/V.
Through the detector it is 2.6 % of the target at 3 sigma at ss_hot, nearly
as large as the detector's own part (peak detector datasheet, section 6).
The comparator testbench now prints flip_latency_ps and takes offset_mv at
the clock edge of the flip, and it was not run again at the three corners
with that change.

## 6. Corner crossings

The comparator testbench of section 4 was run once at each of the four
crossing corners, outside CI, with `make crossings` (run folders
build/crossings/comparator-CORNER, configuration benches/crossings.toml). The
corners are defined in section 5 of the bias datasheet (Bias: beta
multiplier). The schematic figures are listed below.

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| offset_mv | -0.08 | -0.06 | -0.06 | -0.08 |
| clk_to_out_ps | 1940 | 1642 | 1685 | no decision (missed) |
| flip_latency_ps | 2277 | 2152 | 2218 | 1800 |
| CPU time (s) | 35.4 | 35.4 | 34.8 | 32.3 |

At ff_wcs the output stayed low through the three decided edges, so the
+20 mV edge was decided the wrong way and clk_to_out_ps measured the flip of
the ramp 338 ns later (the bench printed 3.378e+05). The ramp itself was
decided correctly, with the same offset as at the other corners. A copy of
the run's deck with a 40 ns transient (ngspice, 2.2 s of CPU) showed that at
that edge the input at the pins was +4.7 mV while the preamplifier output
(a1 - a2) was still +13 mV, the sign of the -20 mV input before it. The note
on the comparator at ff_wcs gives the details. The calibration reads the
comparator after the detector has held its level for at least four clock
cycles, as in the ramp, but a read right after a large step of vpk - vref is
not reliable at this crossing.

