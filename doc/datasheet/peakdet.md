# Peak detector: AC-coupled follower detector with replica

## 1. Design

Two NMOS source followers (w = 4 um, l = 1 um) share the hold node vpk, so
vpk follows the larger of the two tank voltages and holds their common peak.
Each follower gate is AC coupled to the tank through 600 fF of cap_cmim and
biased at vb through about 6 kOhm of rhigh. The tank's own common mode (0.55
to 0.65 V) therefore drops out, and only the swing reaches the detector. A
250 fF cap_cmim and a 130 kOhm rhigh bleed make the hold node. The followers
are four times the area of the first cut (w = 2 um, l = 0.5 um) at the same
w/l, which halves their threshold mismatch. The coupling capacitors grew
with them to keep the attenuation, and the gate resistors shrank to keep the
gate bias time constant under 4 ns (note peakdet-gate-bias-tail).

The replica is the same follower pair with static gates at vhi and vlo, on
its own 250 fF and a bleed 1.7 times stronger. vhi, vb and vlo come from one
rppd string across vdda, so vhi - vb is a fixed share of VDD. The detector
trips, with vpk equal to vref, when the differential peak amplitude at the
tank is k x VDD. The ratio of the string's middle to outer arms sets k, and
the present ratio gives k = 0.6. Each arm is made of two resistors, so that
the fixed head resistance of the kit's rppd has the same share in every arm
and k holds at every corner. The bleed ratio was chosen so that the
followers' conduction offset, which changes with temperature, cancels between
detector and replica (see the note on the replica offset).

rst enters through two kit inverters and drives an NMOS switch that empties
vpk. An off copy of the switch sits on vref so that both nodes see the same
leakage. After rst falls, vpk charges up from ground. vpk must be reset
before every calibration trial, because with the 130 kOhm bleed a fall from
a larger swing takes tens of nanoseconds.

A second, low threshold tells a stopped tank from a running one. It is
needed because the quadrature divider oscillates on its own when its clock
stops, so CK0 and FB can keep running after the DCO has died. When low is
asserted, the replica follower's gate moves from vhi to vtap, a tap of the
upper arm, through two PMOS switches driven by two kit inverters from low.
vpk and the detector are not touched. The low threshold lies at 0.41 to 0.47
of the target at the three corners, rather than at a third, because the
detector has little slope near zero swing. A stopped tank then leaves vpk at
least 40 mV below vref, and a running tank at the smallest calibrated swing
puts vpk at least 100 mV above it. With low at 0 the switches carry no DC
current, so the normal threshold does not depend on them.

The check while locked raises low only and never asserts rst. A reset pulls
vpk to 0 V, which turns the followers fully on, and their gate capacitance
then loads the tank and pulls the DCO off frequency. Without a reset the
follower bias does not change during the check. A dead tank's vpk falls
below the low threshold through the 130 kOhm bleed, so the check needs no
reset to see it.

## 2. Ports

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | DCO tank, outp and outn |
| vpk | output | held peak, above vref when the swing is above target |
| vref | output | replica level for the target swing |
| rst | input | active high, empties vpk |
| low | input | active high, selects the low threshold (logic signal pd_low) |
| vdda, vss | supply | 1.2 V analog supply and ground |

## 3. Results

### 3.1 Trip point and settling

The testbench drives seven detectors with 4 GHz differential sines (common
mode 0.6 V) through 70 ohm a side, at differential peak amplitudes of 0.50,
0.60, 0.66 V, the target (0.6 VDD), 0.78, 0.90 and 1.10 V, with low at 0.
Each detector is loaded by its own comparator clocked at 125 MHz, and rst is
released at the clock edge at 10 ns, as the logic releases it. vpk - vref is
averaged over the last clock period (74 to 82 ns). trip_amp_v interpolates
the first zero crossing of vpk - vref against amplitude, and trip_error_pct
compares it with 0.6 VDD.

The settling figures come from the detector at the target swing. Its
vpk - vref is read just before each clock edge, as the comparator decides
on it, and averaged over the tank period before the edge. The comparator
kicks both hold nodes at every edge, so values between edges are not used.
The settled value is the read 64 ns after the release, and the slope between
the last two reads is printed with it. detector_read_ns is the first read
from which on every read lies within 1 mV of the settled value, and
detector_settle_ns places the entry into that band between the reads.
comparator_latency_ps runs from the comparator's clock input to its output
at the first rising output of the 0.78, 0.90 and 1.10 V detectors after the
release, and the slowest counts.

The figures are listed below. They come from `signoff sim
signoff/osarq.toml peakdet --corner CORNER -j 1 --out
build/signoff/RUN` on the schematic.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| trip_amp_v | 0.7221 | 0.6808 | 0.7611 |
| target 0.6 VDD | 0.720 | 0.684 | 0.756 |
| trip_error_pct | +0.29 | -0.46 | +0.67 |
| vpk - vref at the target, settled (mV) | -1.14 | +0.54 | -2.10 |
| slope of the last two reads (mV/ns) | -0.005 | -0.007 | -0.002 |
| read 8 ns after the release (mV) | -32.8 | -55.1 | -16.9 |
| read at 16 ns (mV) | -5.3 | -12.5 | -2.0 |
| read at 24 ns (mV) | -1.1 | -2.3 | -1.4 |
| read at 32 ns (mV) | -0.7 | +0.2 | -1.7 |
| read at 40 ns (mV) | -0.9 | +0.7 | -1.9 |
| detector_settle_ns | 18.2 | 28.1 | 12.6 |
| detector_read_ns | 24 | 32 | 16 |
| comparator_latency_ps | 1395 | 1910 | 1108 |
| slope near the target (V/V) | 0.34 | 0.32 | 0.36 |
| CPU time (s) | 297 | 325 | 340 |

The run folders are peakdet-final-tt, peakdet-final-ss_hot and
peakdet-final-ff_cold. The slope near the target comes from
the seeded runs of section 6.2 at tt and ss_hot and from the 0.66 and 0.78 V
detectors at ff_cold.

The reads of the first cut (1 um2 followers) at tt in the same testbench were
-34.8, -6.3, -1.3 and -0.4 mV at 8, 16, 24 and 32 ns (run
build/signoff/peakdet-base-tt). A calibration read must come at least
32 ns (four CKR cycles) after the release at every corner.

The averaged trip carries an uncertainty of about 0.4 % because vpk has a
4 GHz ripple of about 2 mV and vref has none, so the value that the
comparator sees depends on the phase of CKR against the tank.

### 3.2 Load on the tank

An AC analysis at tt with both inputs at 0.6 V, followers idle
(`signoff sim signoff/osarq.toml peakdet_load --corner tt`, schematic), gave
the figures below for each tank node at 4 GHz.

| Figure | First cut | Present |
|---|---|---|
| Input capacitance (fF) | 4.8 | 15.0 |
| Input resistance (kOhm) | 24 | 8.8 |
| Attenuation to the follower gate | 0.97 | 0.975 |

Against the coil's 138 ohm differential parallel resistance (0.5 nH, Q = 11)
the present load adds about 0.8 % to the tank's loss, and against about
3.2 pF it lowers the frequency by about 0.16 %, less than one band.

## 4. Low threshold

### 4.1 Testbench with sine drives

The peak detector testbench also drives ten detectors with low asserted,
each with its own comparator, in the same run. Six of them take 4 GHz sines
of 0.22, 0.26, 0.30, 0.34, 0.38 and 0.42 V differential peak, and
low_trip_mv interpolates the first zero crossing of vpk - vref (averaged
over the last clock period) against amplitude. low_trip_share_pct compares
it with the target of 0.6 VDD.

The stopped tank sits at 0.6 V with two ripples on top: 10 mV differential
peak at 8.8 GHz and 30 mV of common mode at 4.4 GHz. The div2_stopped
testbench at ff_cold, where the divider ring is strongest, leaves 2.6 mV of
differential ripple at 8.8 GHz on its clock inputs behind 70 ohm, so the
differential ripple is taken four times larger, and the common mode stands
for supply ripple. The running tank is at the smallest calibrated swing, the
target less 5 % (0.57 VDD). For both, the testbench prints vpk - vref over
the last clock period and the comparator output after the edge at 74 ns
(1 when vpk is above vref).

Two more detectors on the running tank have low switched at 15 ns, one up
and one down. vref is sampled just before each clock edge, and
vref_settle_low_ns and vref_settle_normal_ns run from the low edge to the
first edge after which every sample stays within 1.5 mV of the sample at
82 ns. Their resolution is one clock period (8 ns), and the first edge after
the switch comes 3 ns after it. vref_step_mv is the difference between vref
at the two thresholds. The figures below come from the runs of section 3.1.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| low_trip_mv | 327 | 282 | 354 |
| low_trip_share_pct | 45.4 | 41.3 | 46.9 |
| stopped_vdiff_mv | -64.3 | -40.8 | -80.2 |
| stopped_comp | 0 | 0 | 0 |
| running_vdiff_mv | +116.8 | +107.1 | +125.4 |
| running_comp | 1 | 1 | 1 |
| vref_settle_low_ns | 27.0 | 27.0 | 19.0 |
| vref_settle_normal_ns | 11.0 | 19.0 | 11.0 |
| vref_step_mv | 130.3 | 117.1 | 141.3 |

### 4.2 Dead-tank check on transistors

The check was also run on the DCO itself. The deadcheck testbench
(`scripts/deadcheck_bench.py`, a command bench) holds three copies of the
DCO with its coil, the divider load of the whole deck (quadrature divider,
pre-drivers, lane drivers with their lane loads, converters and wire loads,
`benches/divider_load.sp`), a peak detector and a comparator. One CKR,
125 MHz through two kit inverters, clocks all three comparators throughout.
pd_rst and pd_low reach each detector from PWL sources through kit
inverters, and pd_rst is never asserted. Every copy starts at the start codes
(bias 7, res 1023) from a 64 fC kick and takes its working codes at 7 ns.
The band is the dco bench's band for 4.0 GHz at the start codes less the
shift that the calibration brings, and the resistor codes come from the
swing against resistor code at bias 7 of the same sign-off run
(`osarq/plant_corners.json`). The codes are listed below.

| Corner | Band | Fine | Bias | res, target | res, target less 5 % |
|---|---|---|---|---|---|
| tt | 31 | 448 | 7 | 296 | 270 |
| ss_hot | 47 | 205 | 7 | 438 | 386 |
| ff_cold | 13 | 551 | 7 | 226 | 208 |

Copy c runs at the code for the target less 5 %. Its low line rises at the
CKR edge at 26 ns and stays high. At 66 ns its codes go to bias 0 and res 0,
which stops the tank within a few nanoseconds. The comparator output is
sampled just before each CKR edge, as the logic samples it. low_settle_ns
runs from low rising to the first edge from which on vref stays within 5 mV
of its value before the stop. A tenth of the stopped tank's margin is ample,
and vref approaches its low value through its bleed only, about five time
constants for 1 mV (note peakdet-low-reference-band). stop_to_zero_ns runs
from the stop to the first edge from which on the logic samples 0. The
results are listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| running swing of copy c before the stop (V) | 0.666 | 0.637 | 0.696 |
| target less 5 % (V) | 0.684 | 0.650 | 0.718 |
| low_settle_ns | 16.0 | 24.0 | 16.0 |
| running_read | 1 | 1 | 1 |
| vpk - vref before the stop (mV) | +111.5 | +108.8 | +118.2 |
| stop_to_zero_ns | 24.0 | 32.0 | 24.0 |
| stopped_read | 0 | 0 | 0 |
| vpk - vref at the end, 40 ns after the stop (mV) | -59.1 | -27.7 | -81.0 |
| CPU time (s) | 628 | 588 | 634 |

The tt and ss_hot figures come from `signoff sim signoff/osarq.toml
deadcheck --corner CORNER -j 1 --out build/signoff/RUN` (schematic, run
folders deadcheck-tt and deadcheck-final-ss_hot). The ff_cold run
(deadcheck-ff_cold) was made before the low reference band became 5 mV, and
its figures are those of its own data measured again with the committed
script (`python3 scripts/deadcheck_bench.py --measure FOLDER 1.26`). The
run's own figures differed only in low_settle_ns (24.0). The CPU times are
those of the ngspice process.

The comparator decides one clock period before the logic samples its
output, so the decision itself came 8 ns before stop_to_zero_ns. The
running swing of copy c was below the target less 5 % at every corner,
because the dco bench's swing against code is read 10 ns after each step and
the swing settles slowly (review D4). Its read is therefore a harder case
than the smallest calibrated swing. At ss_hot a common-mode step of the
stopping tank moved vref up by about 31 mV (note peakdet-vb-common-mode).

The logic must wait at least 24 ns (three CKR cycles after the edge that raises it) after raising pd_low before it reads
comp, and a dead tank reads 0 at most 32 ns (four CKR cycles) after it stops.

## 5. Check in lock

Copies a and b of the deadcheck testbench run at the calibrated codes. Copy
a goes through one check as the logic runs it in lock: pd_low rises at the
CKR edge at 26 ns, comp is read four edges later, and pd_low falls at 58 ns.
Copy b never raises pd_low. The rising zero crossings of the differential
outputs are paired by count from the start, where both copies run alike. The
edge shift of copy a against copy b, taken over the last eight cycles of the
run less its mean over the 16 ns before the check, is the phase hit.
freq_step_khz is the mean frequency difference over the check, and the
slope of the shift before the check is printed with it. The row
deadcheck_phase_hit holds the hit to 1 ps. The results are listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| DCO frequency (GHz) | 3.987 | 3.991 | 3.994 |
| swing before the check (V) | 0.734 | 0.715 | 0.766 |
| swing at the end of the run (V) | 0.691 | 0.672 | 0.720 |
| check_read | 1 | 1 | 1 |
| slope of the shift before the check (ps/ns) | 0.0001 | 0.0001 | -0.0008 |
| phase_hit_ps | 0.0003 | 0.0002 | 0.011 |
| largest shift during the check (ps) | 0.124 | 0.118 | 0.115 |
| freq_step_khz | -15.4 | -14.7 | -15.0 |

The phase hit is at most 0.011 ps, and the shift never exceeded 0.12 ps during the check, against 10.1 ps for a check with a
detector reset in the first cut (review D1).

## 6. Amplitude error

### 6.1 Systematic

The trip errors of section 3.1 are the systematic part: +0.29, -0.46 and +0.67 % at tt, ss_hot and ff_cold. They are
measured with no mismatch and without the comparator, whose own offset with
no mismatch was below 0.1 mV in the comparator testbench (comparator
datasheet).

### 6.2 Random

`make amplitude-mc` runs 30 mismatch seeds at tt and ss_hot of two short
testbenches and adds them up. benches/peakdet_mc.sp holds one detector with
its comparator, driven at the target and then 4 % above it with the same
mismatch, and prints the detector's trip error and its slope.
benches/comparator_mc.sp ramps the comparator input from -6 to +6 mV over 30
cycles and prints the offset at its first rising output.
`scripts/amplitude_stack.py` takes the comparator offset through the
detector slope to a share of the target and adds it to the detector's trip
error seed by seed. Seed k of one testbench and seed k of the other need not
be independent draws, so the two parts are also added in squares, and that
sum is the random figure. Any seed over 5 % fails the target. The results
are listed below (schematic).

| Figure | tt | ss_hot |
|---|---|---|
| Seeds | 30 | 30 |
| Detector trip error, mean (%) | +0.28 | -0.47 |
| Detector trip error, 3 sigma (%) | 2.55 | 2.96 |
| Comparator offset, sigma (mV) | 1.51 | 1.87 |
| Comparator offset, 3 sigma of the target (%) | 1.83 | 2.59 |
| Sum seed by seed, least and greatest (%) | -1.36, +1.99 | -2.78, +1.58 |
| Sum in squares, 3 sigma (%) | 3.14 | 3.93 |
| Seeds over 5 % | 0 | 0 |
| Comparator clock to output at the flip (ps) | 1790 to 2171 | 2457 to 3144 |
| CPU time, detector and comparator (s) | not recorded (1), 344 | 862, 386 |

(1) The tt detector seeds ran under a make that was stopped before its
comparator step, so their CPU was not recorded. One sample alone took 29 s.

### 6.3 Stack

The error stack at the target is given below, as a share of the target.

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| Systematic trip error | +0.29 % | -0.46 % | +0.67 % |
| Random, 3 sigma (detector and comparator in squares) | 3.1 % | 3.9 % | not run |
| Systematic and random added | 3.4 % | 4.4 % | |
| Specification | ±5 % | ±5 % | ±5 % |

The stack leaves out the DAC step (±0.5 %) and the swing change across the
fine range (±0.5 %) of the amplitude budget. With them the worst corner,
ss_hot, reaches 5.4 % in the worst case of a linear sum, so the random part
is not yet well inside the limit there. A further cut needs an auto-zero of
the detector against its replica, or of the comparator, whose offset is now
nearly as large as the detector's.

The first cut's random part was about 5 % at 3 sigma (1 um2 followers,
1.42 % sigma in five seeds). The crossed corners of the first cut
(trip errors of -0.98 and -0.40 % at ss, wcs, -40 C, 1.14 V and ff, bcs,
125 C, 1.14 V, models combined by hand) were not repeated.

## 7. Corner crossings

The peakdet testbench of section 3.1 was run once at each of the four
crossing corners, outside CI, with `make crossings` (run folders
build/crossings/peakdet-CORNER, configuration benches/crossings.toml). The
corners are defined in section 5 of the bias datasheet (Bias: beta
multiplier). The schematic figures are listed below.

| Figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| trip_amp_v | 0.6760 | 0.6874 | 0.7276 | 0.7179 |
| target 0.6 VDD | 0.684 | 0.684 | 0.720 | 0.720 |
| trip_error_pct | -1.18 | +0.49 | +1.05 | -0.29 |
| vpk - vref at the target, settled (mV) | +2.44 | -1.30 | -2.88 | +0.21 |
| slope of the last two reads (mV/ns) | -0.008 | -0.001 | -0.001 | -0.007 |
| read 8 ns after the release (mV) | -33.5 | -26.6 | -24.8 | -40.4 |
| read at 16 ns (mV) | -5.6 | -2.9 | -4.5 | -7.2 |
| read at 24 ns (mV) | +0.9 | -0.9 | -2.6 | -0.5 |
| read at 32 ns (mV) | +2.4 | -1.0 | -2.6 | +0.6 |
| read at 40 ns (mV) | +2.6 | -1.2 | -2.8 | +0.6 |
| detector_settle_ns | 25.0 | 18.6 | 18.3 | 22.9 |
| detector_read_ns | 32 | 24 | 24 | 24 |
| comparator_latency_ps | 1603 | 1356 | 1624 | 1285 |
| CPU time (s) | 360.9 | 361.6 | 371.9 | 360.4 |

The detector and its comparator work at every crossing, and the first read
within 1 mV of the settled value comes at most 32 ns after the release, so
the four-cycle rule of section 3.1 holds. The systematic trip error grows to
-1.18 % at ss_cold and +1.05 % at ss_bcs, against at most 0.67 % at the
three corners. The random part was not run at the crossings. Added to the
3.9 % of ss_hot in section 6.3, the ss_cold figure would give 5.1 %, above
the specification's 5 %, so the random part at ss_cold is needed before the
amplitude budget counts as closed there.

