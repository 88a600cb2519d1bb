# Quadrature divider, phase buffers and clock converters

## 1. Design

The 4.0 GHz DCO output is AC-coupled into a CML divide-by-2 built from two
latches in a master-slave loop. The master tracks while ckp is high and gives
I (ip, in), the slave tracks while ckn is high and gives Q (qp, qn), so Q lags
I by 90 degrees. Each latch has a tail that mirrors vbn, a clock pair, a track
pair and a hold pair, with rppd loads.

I and Q each drive one pre-driver, and each pre-driver drives four lane
drivers. Pre-driver and lane driver are the same phase_buffer cell, a single
CML stage with an 8 fF neutralization capacitor on each side. Each lane driver
output drives one lane load, so the sixteen lane loads take 0, 90, 180 and
270 degrees for each of four lanes.

Four identical cml2cmos converters sit on the divider outputs, one on each
phase, so I and Q carry equal loads. Each converter AC-couples both CML inputs
into self-biased inverters and drives its output from the inn side, while the
inp side ends in a dummy of the same size.

## 2. Ports

The ports of the three cells are listed below. Every supply is 1.2 V nominal.

| Cell | Ports | Supply | Notes |
|---|---|---|---|
| div2 | ckp ckn ip in qp qn vbn vddc vss | vddc | clock AC-coupled, any common mode |
| phase_buffer | inp inn outp outn vbn vddc vss | vddc | pre-driver and lane driver |
| cml2cmos | inp inn out vddd vss | vddd | CK0 from (ip, in), CK180 from (in, ip), CK90 from (qp, qn), CK270 from (qn, qp) |

The devices and currents of each cell are listed below. Currents are the
mirror ratios from vbn (100 uA a unit).

| Cell | MOS devices | Passives | Tail current |
|---|---|---|---|
| div2 | 14 | 8 rppd, 2 cap_cmim | 2 x 2.0 mA (k = 20) |
| phase_buffer | 3 | 2 rppd, 2 cap_cmim | 2.6 mA (k = 26) |
| cml2cmos | 12 | 2 rhigh, 2 cap_cmim | none, CMOS |

## 3. Testbench

The quadrature testbench stands in for the DCO with two 4.0 GHz sine sources
of 0.4 V peak on 0.6 V, each behind 70 ohm. It holds the divider, the four
converters (each loading two toggling sg13g2_dfrbp_1 clock pins), 2
pre-drivers, 8 lane drivers and 16 lane loads. A lane load is the gate of an
sg13_lv_nmos (w = 4 um, l = 0.13 um) behind a pi section of 40 fF and 20 ohm.
The pre-driver to lane driver route is an estimated 10 fF and 5 ohm. vbn comes
from the bias block on its own supply.

The run is 10 ns at a 2 ps maximum step. Figures are taken from 4 ns to 10 ns
(12 cycles of 2 GHz) by scripts/quadrature_post.py from the waveform file
that the deck writes. The figures are defined below.

| Figure | Definition |
|---|---|
| spacing_error_ps | largest deviation from 125 ps of the four mean spacings 0-90, 90-180, 180-270 and 270-360 degrees, worst of four lanes |
| swing_min_v | smallest peak-to-peak swing at a lane load |
| edge_max_ps | slowest mean 20-80 % edge at a lane load, rising or falling |
| duty_error_pct | worst duty cycle error at a lane load, single-ended |
| ck_duty_error_pct | worst duty cycle error of CK0 to CK270 |
| idd_mw | power of the divider, buffers and converters, without the flip-flop loads and the bias block |

Every time is a crossing of the signal's own mid-level, interpolated. The
script fails when a signal is missing, flat or not at 500 ps.

## 4. Results

The results below are from `signoff sim` with 8 mismatch samples at each
corner, on the schematic. Ranges run over the 8 samples. The limits are the
specification's 3 ps on the spacing and the lane targets of 0.4 V and 60 ps.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| spacing_error_ps | 0.68 to 2.38 | 0.49 to 2.51 | 0.72 to 2.68 | at most 3 |
| swing_min_v | 0.521 to 0.553 | 0.413 to 0.432 | 0.532 to 0.582 | at least 0.4 |
| edge_max_ps | 48.7 to 50.8 | 61.9 to 63.1 | 44.1 to 46.7 | under 60 |
| duty_error_pct | 1.56 to 2.10 | 1.74 to 2.26 | 1.02 to 1.56 | none |
| ck_duty_error_pct | 0.69 to 1.28 | 1.97 to 3.23 | 0.38 to 1.13 | none |
| idd_mw | 35.8 to 37.6 | 27.6 to 28.2 | 42.3 to 45.7 | none |

At tt the divider takes 4.4 to 4.6 mW, the ten buffers 30.6 to 32.1 mW and the
four converters 0.88 mW. The buffers exceed their 31 mW allocation by up to
1.1 mW.

Nominal runs without mismatch, with CPU time, are listed below.

| Corner | spacing_error_ps | swing_min_v | edge_max_ps | idd_mw | CPU time |
|---|---|---|---|---|---|
| tt | 0.24 | 0.539 | 49.3 | 36.8 | 83 s |
| ss_hot | 0.12 | 0.424 | 61.9 | 27.9 | 88 s |
| ff_cold | 0.32 | 0.560 | 45.0 | 44.1 | 91 s |
| ss_hot, 0.35 V peak source | 0.11 | 0.414 | 62.1 | 27.8 | 90 s |
| ss_hot, 0.5 V peak source | 0.13 | 0.434 | 61.8 | 28.0 | 87 s |

The CPU time is for one thread. The testbench holds 389 MOS devices, 272 of
them in the eight flip-flops.

## 5. Open items

1. The 20-80 % edge at ss_hot misses 60 ps by 2 to 3 ps. Section 3 of the
   note on lane swing and edges at ss_hot lists the attempts.
2. At tt the buffers take up to 1.1 mW more than their 31 mW allocation.
3. The figures are from the schematic with estimated wire loads. The
   specification judges the spacing on the extracted divider and buffers,
   which has not been drawn.
4. The clock gates of the divider peak near 1.35 V at a DCO swing of 1.0 V
   differential peak. No oxide stress check was run.
5. The crossings of process and temperature (slow and cold, fast and hot at
   low supply) were not run.
