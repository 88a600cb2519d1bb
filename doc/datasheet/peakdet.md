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

The testbench drives seven detectors with 4 GHz differential sines (common
mode 0.6 V) through 70 ohm a side, at differential peak amplitudes of 0.50,
0.60, 0.66, 0.72, 0.78, 0.90 and 1.10 V, with low at 0. Each detector is loaded by its own
comparator clocked at 125 MHz. rst is released at 5 ns, and vpk - vref is
averaged from 45 to 50 ns. trip_amp_v interpolates the first zero crossing of
vpk - vref against amplitude, and trip_error_pct compares it with 0.6 VDD.
settle_ns reads vpk - vref of the 0.72 V detector just before each comparator
clock edge, the value that the comparator decides on, and runs from rst
falling to the first edge after which every sample stays within 1.5 mV (0.6 %
of the target) of the sample at 50 ns. Its resolution is one clock period
(8 ns). The figures come from `signoff sim signoff/osarq.toml peakdet
--corner CORNER` on the schematic, and are listed below. The same testbench
also holds the low threshold detectors of section 4, which is why its CPU
time is three times what it was with the normal threshold alone.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| trip_amp_v | 0.7206 | 0.6788 | 0.7604 |
| target 0.6 VDD | 0.720 | 0.684 | 0.756 |
| trip_error_pct | +0.09 | -0.76 | +0.59 |
| settle_ns | 28.9 | 36.8 | 20.9 |
| vpk - vref at 0.72 V (mV) | -0.22 | +12.9 | -14.0 |
| slope near the target (V/V) | 0.34 | 0.31 | 0.35 |
| CPU time (s) | 178 | 185 | 182 |

Before the threshold select was added, the same testbench gave trip errors
of +0.10, -0.75 and +0.62 % and the same settling times, so the normal
threshold moved by 0.03 % at most.

The averaged trip carries an uncertainty of about 0.4 % because vpk has a
4 GHz ripple of about 2 mV and vref has none, so the value that the
comparator sees depends on the phase of CKR against the tank.

An AC analysis at tt with both inputs at 0.6 V gave an input load of 4.8 fF
in parallel with 24 kOhm on each tank node at 4 GHz. That is the small-signal
load with the followers idle, and it was not measured under full swing.

## 4. Low threshold

### 4.1 Testbench

The peak detector testbench also drives ten detectors with low asserted,
each with its own comparator, in the same 50 ns run. Six of them take 4 GHz
sines of 0.22, 0.26, 0.30, 0.34, 0.38 and 0.42 V differential peak, and
low_trip_mv interpolates the first zero crossing of vpk - vref (averaged
from 45 to 50 ns) against amplitude. low_trip_share_pct compares it with the
target of 0.6 VDD.

The stopped tank sits at 0.6 V with two ripples on top: 10 mV differential
peak at 8.8 GHz and 30 mV of common mode at 4.4 GHz. The div2_stopped
testbench at ff_cold, where the divider ring is strongest, leaves 2.6 mV of
differential ripple at 8.8 GHz on its clock inputs behind 70 ohm. The
differential ripple is therefore taken four times larger, and the common
mode stands for supply ripple. The running tank is at the smallest
calibrated swing, the target less 5 % (0.57 VDD). For both, the testbench
prints vpk - vref averaged from 45 to 50 ns and the comparator output after
the clock edge at 42 ns (1 when vpk is above vref).

Two more detectors on the running tank have low switched at 15 ns, one up
and one down. Each comparator clock edge kicks vref by about 4 mV, so vref
is sampled just before each edge, as for settle_ns. vref_settle_low_ns and
vref_settle_normal_ns run from the low edge to the first clock edge after
which every sample stays within 1.5 mV of the sample at 50 ns. Their
resolution is one clock period (8 ns), and the first edge after the switch
comes 3 ns after it. vref_step_mv is the difference between vref at the two
thresholds.

### 4.2 Results

The figures below come from the runs of section 3.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| low_trip_mv | 326 | 285 | 353 |
| low_trip_share_pct | 45.3 | 41.6 | 46.7 |
| stopped_vdiff_mv | -62.4 | -41.1 | -77.2 |
| stopped_comp | 0 | 0 | 0 |
| running_vdiff_mv | +114.1 | +104.8 | +122.4 |
| running_comp | 1 | 1 | 1 |
| vref_settle_low_ns | 19.0 | 27.0 | 19.0 |
| vref_settle_normal_ns | 19.0 | 19.0 | 11.0 |
| vref_step_mv | 128.1 | 114.8 | 139.0 |

The logic must wait at least four CKR cycles (32 ns) after it changes pd_low
before it reads comp, because vref settles within 27 ns after low rises at
ss_hot. vref falls through its bleed when low rises, and that direction is
the slower one at ss_hot and ff_cold. The comparator's own offset, about 0.5 % of the target,
is below 2 mV at its input and does not reduce the margins. Mismatch was not
run with low asserted.

## 5. Mismatch and crossed corners

A 5-seed mismatch run at tt (`--samples 5`, CPU 654 s in all) gave the trip
errors below. Each amplitude has its own detector, so under mismatch the
interpolated trip mixes the 0.72 V and 0.78 V detectors. The sigma of
vpk - vref at 0.72 V alone was 4.0 mV, which is 1.6 % of the target.

| Seeds 1 to 5 | Sigma |
|---|---|
| +1.68, -1.45, +0.30, +1.27, -1.25 % | 1.42 % |

This is the largest error of the detector and is not yet within its 2 %
budget at 3 sigma. It comes from the follower pairs (w x l = 1 um2). Four
times the area would halve it, at about twice the gate load behind the
coupling capacitors, and needs the replica ratio trimmed again.

The mismatch and crossed-corner runs were made before the threshold select
and the two-piece divider arms were added, and were not repeated.

The testbench was also run once outside signoff at two crossed corners, with
the models combined by hand, as listed below.

| Crossing | trip_error_pct | settle_ns |
|---|---|---|
| ss, res and cap wcs, -40 C, 1.14 V | -0.98 | 28.9 |
| ff, res and cap bcs, 125 C, 1.14 V | -0.40 | 20.9 |
