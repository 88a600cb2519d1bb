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
DCO with its coil, the divider core (quadrature divider with its bias cell
and the wire loads on its outputs, `benches/divider_core.sp`), a peak
detector and a comparator. Each copy runs in an ngspice run of its own, two
runs at a time. In each run CKR, 125 MHz through two kit inverters, clocks
the comparator throughout. pd_rst and pd_low reach the detector from PWL
sources through kit inverters. pd_rst stays at its reset value, 0. pd_low
follows the logic's running check: it rises just after a CKR edge and stays
high for low_wait + 1 cycles, and the logic reads comp once, on the decision
taken eight cycles after pd_low rose. The testbench takes low_wait from the
register block's reset value (11, so pd_low is high for 96 ns).

Every copy starts at the start codes (bias 7, res 1023) from a 64 fC kick
and takes its working codes just after the CKR edge at 10 ns, as the logic
does when its search ends. The testbench finds those codes itself, before
the copies, in three runs of one copy without the comparator at a 20 ps
step:

1. The survey holds the start codes at bands 32 (the logic's reset band),
   16 and 48 at fine code 512, and at band 48 with fine code 0. Its
   frequencies, converted to what a 5 ps run reads, give 1/f^2 as a plane
   in the band and fine codes, and start_band is the band nearest 4.0 GHz
   at fine code 512.
2. The walk runs from the start codes at start_band through step 1's codes,
   bias 7 down to 0 at res 840, 40 ns each. The plant's copy of amp_cal's
   binary search keeps the bias.
3. The sweep runs from the start codes through resistor codes 896, 768,
   640, 512, 384 and 256 at that bias, 40 ns each, with code 896 held twice
   because the step from the start codes is the largest. The plant's copy of
   amp_cal's SAR, run on the swept swings joined by straight lines, keeps
   res, and res_low is the code where the line crosses the target less 5 %.
   A SAR trial or a swing outside the sweep fails the testbench.

The frequency at res, read in the sweep, and the slopes of the survey's
plane give the band and fine code of 4.0 GHz at the calibrated codes. The
codes are listed below.

| Corner | start_band | Bias trials | Bias | res | res_low | Band | Fine |
|---|---|---|---|---|---|---|---|
| tt | 37 | 7, 3, 1, 2 | 2 | 630 | 599 | 32 | 565 |
| ss_hot | 50 | 7, 3, 1, 2 | 2 | 771 | 731 | 47 | 416 |
| ff_cold | 20 | 7, 3, 1, 0 | 1 | 809 | 761 | 14 | 592 |

The search reads each code 40 ns after its step, where a weak code's swing
still moves (search_slope_pct_ns, the largest slope of a read that the
search used, was -0.47, -0.57 and -0.52 % a ns at tt, ss_hot and ff_cold).
Each code is therefore taken at the crest that a fit of a + b exp(-t / tau) to its cycle crests, from 8 ns
after the step on, approaches. The fit moved the reads that the search used
by up to 16 % (search_correction_pct, at the weakest bias tried),
and the reads, fitted crests and time constants are all printed. At tt it
turned bias 1 from a read of 0.723 V, above the 0.720 V target, to a
settled 0.660 V below it, so step 1 kept bias 2. Copies a and b ended at
0.952 to 0.959 of the target and copy c at 0.948 to 0.961 of the target
less 5 %, so the kept codes still settle about 5 % below their aims, and
copy c's read is a harder case than the row names. Reads at the logic's
own times, 128 ns after each step, would triple the search's CPU time.

Copy c runs at res_low. Its pd_low rises after the CKR edge at 122 ns. Five
cycles later, at 162 ns, its codes go to bias 0 and res 0, which stops the
tank within a few nanoseconds. The run ends at 202 ns, before the check
would lower pd_low, and its read at the edge at 194 ns is the one that the
logic takes in this check. The comparator output is sampled just before
each CKR edge, as the logic samples it, and that value is the decision of
the edge before. low_settle_ns runs from pd_low rising to the first edge
from which on vref, sampled before each edge, stays within 5 mV of its value
before the stop. Only the reads of decisions latched at that edge or later,
up to the stop, are counted (running_reads), and running_read is the least
of them. A run with no such read fails. running_margin_mv is the least
vpk - vref at those decisions, running_read_after_settle_ns the time from
the settled edge to the first counted read, and running_settle_slack_ns the
time from the first counted read to the last. The testbench fails if the
swing moves by more than 0.02 % a ns, the dco bench's own bound, over the
16 ns before the first counted decision up to the stop. At that bound the
swing moves by under 0.7 % over the reads, a seventh of the 5 % between the
target and copy c's swing. stop_to_zero_ns runs from the stop to the first
edge from which on the logic samples 0. The results are listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| search_slope_pct_ns | -0.47 | -0.57 | -0.52 |
| search_correction_pct | -8.8 | -16.1 | -11.7 |
| swing of copy c before the stop (V) | 0.653 | 0.624 | 0.681 |
| target less 5 % (V) | 0.684 | 0.650 | 0.718 |
| running_swing_share | 0.954 | 0.961 | 0.948 |
| low_settle_ns | 16.0 | 16.0 | 16.0 |
| slope of the swing over the reads (% a ns) | -0.0061 | -0.0120 | -0.0051 |
| running_reads | 2 | 2 | 2 |
| running_read | 1 | 1 | 1 |
| running_margin_mv | +99.7 | +89.8 | +106.1 |
| running_read_after_settle_ns | 8.0 | 8.0 | 8.0 |
| running_settle_slack_ns | 8.0 | 8.0 | 8.0 |
| drift of vpk - vref before the stop (mV/ns) | +0.013 | +0.040 | -0.006 |
| stop_to_zero_ns | 24.0 | 32.0 | 24.0 |
| stopped_read, the logic's read 32 ns after the stop | 0 | 0 | 0 |
| vpk - vref at the end, 40 ns after the stop (mV) | -59.1 | -26.6 | -81.4 |

The figures come from `signoff sim signoff/osarq.toml deadcheck --corner
CORNER -j 1 --out build/deadcheck-CORNER` at commit c1c353b (schematic),
one corner at a time.

The comparator decides one clock period before the logic samples its
output, so the decision itself came 8 ns before stop_to_zero_ns. At ss_hot
a common-mode step of the stopping tank moves vref up (note
peakdet-vb-common-mode).

The logic must wait at least 24 ns (three CKR cycles after the edge that
raises it) after raising pd_low before it reads comp, and a dead tank read 0
at most 32 ns after it stopped. A tank that stops five cycles into
a check is read 0 on the check's own read, and a tank that stops later in a
check is found by the next one.

## 5. Check in lock

Copies a and b of the deadcheck testbench run at the calibrated codes (res).
Copy a goes through one check as the logic runs it in lock: pd_low rises
after the CKR edge at 82 ns, the logic reads comp at the edge at 154 ns, and
pd_low falls after the edge at 178 ns. Copy b never raises pd_low, and its
pd_low source has the same corners, so both runs take the same time points
and are identical until the check. Both runs end 20 ns after pd_low falls.
The rising zero crossings of the differential outputs are paired by count
from the start. The edge shift of copy a against copy b, taken over the last
4 ns of the run less its mean over the CKR cycle before the check, is the
phase hit, and the slopes of the shift over those two windows are printed
with it. freq_step_khz is the mean frequency difference over the check.
vpk - vref of copy b, averaged over the cycle before the check and over the
last cycle of the run, shows how near its lock level the detector was when
the check began. The testbench fails if copy a's swing moves by more than
0.02 % a ns over the 16 ns before the decision that the check reads (the
edge at 146 ns). The row deadcheck_phase_hit holds the hit to 1 ps. The
results are listed below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| DCO frequency (GHz) | 3.9995 | 3.9965 | 3.9964 |
| swing before the check (V) | 0.705 | 0.681 | 0.736 |
| slope of the swing before the check (% a ns) | -0.128 | -0.162 | -0.116 |
| swing at the end of the run (V) | 0.686 | 0.656 | 0.719 |
| swing at the end over the target | 0.952 | 0.959 | 0.952 |
| vpk - vref of copy b before the check (mV) | -6.4 | +4.1 | -11.6 |
| vpk - vref of copy b at the end of the run (mV) | -18.3 | -12.2 | -21.3 |
| check_read | 1 | 1 | 1 |
| check_swing_slope_pct_ns | -0.0068 | -0.0119 | -0.0057 |
| largest shift during the check (ps) | 0.119 | 0.117 | 0.112 |
| freq_step_khz | -4.72 | -4.80 | -3.71 |
| slope of the shift over the last 4 ns (ps/ns) | -0.0013 | -0.0021 | -0.0005 |
| phase_shift_ps | -0.0072 | +0.0066 | -0.0341 |
| phase_hit_ps | 0.0072 | 0.0066 | 0.0341 |

The runs are those of section 4.2. The check begins 72 ns after the step to
the working codes, while the swing still falls by 0.12 to 0.16 % a ns, and
copies a and b fall alike, so the shift before the check is exactly 0. The
largest shift during the check, 0.112 to 0.119 ps, is close to the 0.119 to
0.124 ps of the testbench of commit 57a2893 (section 5.1), so the check's
effect does not hang on the swing's slope at its start. At ff_cold the hit,
0.034 ps, is four times that of commit 57a2893, and the shift moved by
0.0005 ps/ns over the last 4 ns. It is 30 times below the limit.

### 5.1 Changes from commit f1b24c0 to commit 57a2893

This section compares the testbench of commit 57a2893, whose figures are
the "now" columns below, with that of commit f1b24c0. Section 5.2 gives the
present testbench. The testbench of commit f1b24c0 ran all three copies in one deck for 106 ns,
from the start codes, with the whole divider load of the deck
(`benches/divider_load.sp`) and a check four cycles long. Its figures are
listed below beside the present ones.

| Figure | tt then | tt now | ss_hot then | ss_hot now | ff_cold then | ff_cold now |
|---|---|---|---|---|---|---|
| phase_hit_ps | 0.0003 | 0.0004 | 0.0002 | 0.0074 | 0.011 | 0.0088 |
| largest shift during the check (ps) | 0.124 | 0.124 | 0.118 | 0.119 | 0.115 | 0.124 |
| freq_step_khz | -15.4 | -5.1 | -14.7 | -4.9 | -15.0 | -5.0 |
| running_read | 1 | 1 | 1 | 1 | 1 | 1 |
| low_settle_ns | 16.0 | 16.0 | 24.0 | 24.0 | 16.0 | 16.0 |
| vpk - vref before the stop (mV) | +111.5 | +110.5 | +108.8 | +104.8 | +118.2 | +113.5 |
| stop_to_zero_ns | 24.0 | 24.0 | 32.0 | 32.0 | 24.0 | 24.0 |
| stopped_read | 0 | 0 | 0 | 0 | 0 | 0 |
| vpk - vref at the end (mV) | -59.1 | -59.2 | -27.7 | -27.9 | -81.0 | -81.1 |
| CPU time (s) | 558 | 313 | 519 | 336 | 535 | 313 |
| wall time (s) | about 560 | 192 | | 194 | | 182 |

The f1b24c0 figures of tt come from the yardstick run of f1b24c0 alone on the
machine of the present runs (Notes on signoff, ngspice and the kit, section
4), a single ngspice run whose wall time was close to its CPU time. Those of
ss_hot and ff_cold come from sections 4.2 and 5 of this datasheet at that
commit, with their CPU times from the sign-off run of commit 67b9b1e, whose
testbench and cells were the same, and were not run again. The changes and
their reasons are listed below.

1. The check is the logic's, 96 ns instead of 32 ns (note
   deadcheck-check-length). The same shift of about 0.12 ps now spreads
   over three times the time, so freq_step_khz is a third of its old value.
   The phase hit of the old testbench was below the drift of its
   three-copy deck, in which copies a and b stood 0.055 ps apart before the
   check and drifted by 0.0001 ps/ns. The new hits are residues of the
   shift's return, all under 0.01 ps.
2. Each copy runs alone. Copies a and b are identical until the check, so
   the shift before it is exactly 0. In short probe decks at tt, which were
   not kept, three copies in one deck took 3.3 times the CPU of one copy
   alone over the same 12 ns.
3. The divider core replaces the whole divider load. A tt run with the
   whole load on every copy (`build/deadcheck-tt-whole`, commit 23f7249
   with LOADS set to divider_load) gave the frequency within 0.007 %, every
   swing within 0.2 %, the largest shift 0.1242 against 0.1244 ps,
   vpk - vref before the stop +111.3 against +110.5 mV, the same
   stop_to_zero_ns and stopped margin, and 455 s of CPU against 313 s. The
   stopped tank kept a ripple of 0.19 mV from the divider with the core
   against 0.11 mV with the whole load, which makes the stopped read no
   easier.
4. The copies start at their working codes. From the start codes the swing
   before the check stood about 6 % above its value at the end of the run,
   and at tt vpk - vref of copy a was +33 mV over the cycle before the
   check, against -8 mV at the end. From the working codes the DCO reaches
   its swing within 6 ns, the swing before the check stands within 2 % of
   its end value, and at tt and ff_cold vpk - vref is within 8 mV of its
   end value. At ss_hot it is 14 mV below it, because vpk charges more
   slowly there. The largest shift moved by at most 8 % against the old
   testbench's at any corner, although at tt the detector stood 44 mV
   apart at the two checks (+33 against -11 mV), so the check's effect does
   not hang on that level.
5. The idle time before the checks is shorter. Copy a's check starts at
   18 ns instead of 26 ns, once vpk has charged, and copy c raises pd_low at
   10 ns instead of 26 ns. Copy c then stops after 50 ns at its working
   code instead of 59 ns, and its swing before the stop is 0.7 to 1.7 %
   lower, nearer its lock value. Its margin before the stop is 1 to 5 mV
   smaller, a harder running read. Its timing from pd_low to the stop and
   to the end is that of the old testbench.
6. Copy c runs at a 10 ps step, since it reads levels and no edge time.
   The same copy c deck at 5 ps (`build/deadcheck-tt`, commit 23f7249 with
   copy c at 5 ps) gave low_settle_ns, stop_to_zero_ns, the swings and the
   stopped margin within 0.3 %, vpk - vref before the stop +108.4 against
   +110.5 mV, and took 81 s against 51 s of CPU. Copies a and b stay at
   5 ps.

The simulation budget (Osarq architecture, section 5) gives the testbench 4
CPU-minutes a corner at the yardstick, 239 s on this machine, and the
testbench of commit 57a2893 stayed above it at 313 to 336 s. Copies a and b alone must
run 134 ns at 5 ps to hold the logic's check and read the hit after it, at
119 to 143 s of CPU each. The runs shared the machine with other
simulations, and the same tt decks of copies a and b took 119 s each in run
deadcheck-tt and 131 s in run deadcheck-tt2.

### 5.2 Reads after the settled edge and codes of its own

The testbench of commit 57a2893 counted copy c's reads by time from the
settled edge, started every copy from rest at its working codes and took its
codes from the logic bench's plant fixture. In the sign-off run on a clean
clone of commit 1f7d228 (schematic) copy c read 0 at ss_hot (note
deadcheck-early-read). The changes and their reasons are listed below.

1. Reads are counted by CKR edge, from the decision latched at the settled
   edge on, so no decision taken before vref settled is counted.
2. Every copy starts at the start codes and steps to its working codes at
   10 ns, as the logic does. The swing then takes about 120 ns to settle at
   ss_hot, so copies a and b run 198 ns instead of 134 ns and copy c 202 ns
   instead of 90 ns.
3. The swing's slope is printed at every read and bounded at 0.02 % a ns.
4. The codes come from the testbench's own survey, walk and sweep (section
   4.2), so osarq/plant_corners.json no longer feeds a row. The first cut
   read each search code 40 ns after its step and kept bias 1 at tt, where
   the tank settled at 0.604 V, 0.84 of the target, and copy a's check was
   read on a swing still falling by 0.030 % a ns (run deadcheck-tt-try1,
   commit fb2d015). Each code is now taken at the crest that an exponential
   fit of its cycle crests approaches.

The CPU and wall times of the runs of section 4.2 are listed below. The
runs shared the machine with other simulations.

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| survey (s) | 19 | 15 | 15 |
| walk (s) | 92 | 98 | 103 |
| sweep (s) | 81 | 81 | 86 |
| copy a (s) | 201 | 212 | 226 |
| copy b (s) | 202 | 211 | 230 |
| copy c (s) | 120 | 110 | 134 |
| CPU time, all runs (s) | 716 | 728 | 793 |
| wall time of the bench (s) | 520 | 523 | 599 |

The simulation budget (Osarq architecture, section 5) gives the testbench 4
CPU-minutes a corner at the yardstick, and the testbench of commit 57a2893
took 313 to 336 s. The present testbench takes 716 to 793 s. Copies a and b
must each run 198 ns at 5 ps to start from the start codes and read a
settled swing, and the search adds about 190 s. The walk reads all eight
bias codes where the binary search uses four, and a walk that decides in
its own run, as the model bench's swing run does, would save about a fifth
of the search.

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

