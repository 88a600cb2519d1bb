# Power in lock

## 1. Bench

The power bench runs the loop bench's whole transistor deck in lock at tt:
every analog block on transistors with the sixteen lane loads, and the logic
in d_cosim closing the loop in manual mode from preset codes. The deck is the
one of the loop bench's transistor run, started the same way (start codes,
calibrated codes at 7 ns, a pause at 67 ns that places REF's first edge on
the lock point), with no REF shift and eight REF edges.

Each block is fed from its own supply source. The bench writes a copy of the
top level (`osarq_power.sp` in the run folder, generated from
`analog/osarq.sp` at every run) in which the supply pin of each instance is
moved to a port of its block, and the deck drives each port from its own
1.2 V source. The blocks are not changed. A supplied instance that belongs
to no block of the split fails the bench, so a new block cannot drop out of
the sum. The REF buffers of the bench stay on their own source and are not
counted.

The power of each block is its source current averaged over the three whole
reference cycles from REF edge 4 to REF edge 7, by the trapezoid rule on the
simulator's time points, times 1.2 V. Over the same window the bench prints
the DCO frequency (from the rising zero crossings of the tank) and the slope
of its cycle frequency, the FB frequency and the tank's peak in the first
and last cycle. It fails when the DCO is more than 0.1 % from 4.0 GHz or FB
more than 0.1 % from 125 MHz, and when a TDC count that the logic logged in
the window lies more than 3 steps from the zero. A stale preset table shows
up there.

The groups of the architecture's budget follow the three supplies, as listed
below.

| Supply | Blocks (top-level instances) |
|---|---|
| vdda | dco (xdco), peakdet (xpk), comparator (xcmp), bias (xbias) |
| vddc | divider (xdiv), predriver (xpi, xpq), lane_driver (xli0 to xli3, xlq0 to xlq3) |
| vddd | converter (xc0, xc90, xc180, xc270 and the four inverter loads xd90a, xd90b, xd180, xd270), tspc (xfb), retimer (xrt), tdc (xtdc) |

## 2. Results

All analog figures come from the schematic (estimated wire loads, no block
is drawn) in the run `signoff sim signoff/osarq.toml power --corner tt -j 1
--out build/signoff/power-tt` at commit 21e8401, with the presets of
section 4. The logic's figure is the estimate of section 3.

The lock figures over the window are listed below.

| Figure | Value |
|---|---|
| Window, REF edges 4 to 7 | 106.44 to 130.44 ns |
| DCO frequency | 4.00012 GHz (+0.0029 %) |
| Slope of the DCO cycle frequency | -2.0 kHz a ns |
| FB frequency | 125.004 MHz (+0.0033 %) |
| Tank peak, first and last cycle | 0.749 V, 0.730 V |
| TDC counts logged in the window (zero 20.875) | 21, 21 and 21 |
| Fine code in the window | 149 |

The power of each block is listed below.

| Block | Supply | mW |
|---|---|---|
| dco | vdda | 5.040 |
| peakdet | vdda | 0.073 |
| comparator | vdda | 0.052 |
| bias | vdda | 0.180 |
| divider | vddc | 4.558 |
| predriver (2) | vddc | 6.223 |
| lane_driver (8) | vddc | 25.376 |
| converter (4, with 4 inverter loads) | vddd | 1.094 |
| tspc | vddd | 0.161 |
| retimer | vddd | 0.251 |
| tdc | vddd | 0.215 |
| logic (section 3) | | 18.169 |
| Total (power.total_mw) | | 61.392 |

The DCO's swing had not settled in the window. It fell by about 1 mV a ns,
and the DCO's power fell from 5.106 to 4.978 mW between the first and last
cycle of the window (`python3 scripts/power_bench.py --cycles` on the run's
probe). Its decrements shrink by about 0.86 a cycle, which puts the settled
value near 4.6 mW, so the DCO's figure is about 0.4 mW high (note
power-dco-swing-settling). Every other block changed by less than 0.002 mW a
cycle in the window.

The power against the architecture's budget is listed below.

| Budget group | Budget, mW | Measured, mW |
|---|---|---|
| DCO, peak detector, comparator, bias (vdda) | 6 | 5.34 |
| CML divider | 5 | 4.56 |
| Phase buffers, 2 pre-drivers and 8 lane drivers | 31 | 31.60 |
| Converters, TSPC divider, retimer, TDC (vddd) | 5 | 1.72 |
| Logic at 125 MHz | 4 | 18.17 |
| Total, limit 90 | 51 | 61.39 |

The row is met with 28.6 mW to spare. The phase buffers are 2 % over their
share, and the logic is 4.5 times its share because 2,332 flip-flops take
CKR on every cycle (note power-logic-clock-load).

## 3. Logic

The logic's power is an estimate for the synthesised netlist with no
placement, clock tree or routing. `scripts/logic_power.sh` maps `rtl/` with
Yosys (read_slang) to the typical sg13g2 library (1.20 V, 25 C), the same
mapping as the timing script. The mapped netlist, not the RTL, is then
simulated in Icarus around the behavioural DCO, dividers and retimer of the
settling run (`benches/logic_power_tb.sv`) with a TDC model that reads the
REF-to-FBR time in steps of the preset period, the logic's dither delay and
1 ps rms of white jitter on REF (seed 1). The testbench boots the preset
codes, zero, period and gain through the register port, enables the loop on
the first CKR edge, waits 160 cycles and dumps 256 cycles. Its gates have no
delay, so glitches are not counted. OpenSTA reads that VCD (every pin
annotated) and reports the power of the cells at 125 MHz. OpenSTA leaves the
CKR net itself out, because it has no driver cell, so C V^2 f of its clock
pins is added. A clock tree would add its buffers on top of that.

The script takes the same presets as the analog run and fails unless the TDC
count of the window stays within 3 steps of the zero. Its figures in the run
of section 2 are listed below.

| Figure | Value |
|---|---|
| Cells, of which flip-flops | 16,054, 2,359 |
| TDC count in the window (zero 20.875) | 20 to 22 |
| Fine code in the window | 133 to 164 |
| Cells (internal, switching, leakage) | 16.84 mW |
| CKR net, 7.39 pF of clock pins | 1.33 mW |
| Logic (power.logic_mw) | 18.17 mW |

## 4. Presets

The codes in lock (band, fine, bias and resistor codes, fine gain), the
TDC's zero and period, its lock delay and the REF buffer delay come from
`osarq/power_presets.json`. The table is generated by
`scripts/power_presets.py` from the lines that the loop bench notes in its
log before its closed-loop runs, and it names the run. The table in use came
from `signoff sim signoff/osarq.toml loop --corner tt -j 1 --out
build/signoff/lead-loop-tt`, started at commit 8fd51b4 with the present peak
detector and retimer (band 32, fine 245, bias 0, res 605, G 5623, zero 332,
P 352). That run's transistor run started 1.7 ps from the lock point. The
figures of section 2 were measured with the earlier table, from a loop run
at commit b261287 (band 32, fine 147, bias 0, res 595, G 5592, zero 334,
P 352), before the peak detector's followers and the retimer changed.

When the DCO or the TDC changes, the table is regenerated with one command
after a loop bench run:

    signoff sim signoff/osarq.toml loop --corner tt -j 1 --out build/signoff/NAME
    python3 scripts/power_presets.py build/signoff/NAME/spec --run "DESCRIPTION"

## 5. Cost

The bench runs one ngspice process. The run of section 2 took 1,227 s of
ngspice CPU for 132.3 ns (1,578 transistor instances), read from the process
(`cpu_s`), and 1,254 s of wall time (`wall_s`) on a machine shared with
other runs. The logic's synthesis, gate-level run and OpenSTA took 25 s more.
The loop bench run that made the preset table took 4,429 s of CPU
(`cpu_s` of that run) and 48 minutes of wall time.

The loop bench's transistor run at tt runs the same whole deck in lock, so
measuring the supplies there would save this bench's whole-deck run and its
preset table. The specification's power row reads the figure `total_mw` of
a bench named power, though, and a bench never reads another bench's run,
so the power stays in a run of its own, on the committed presets of section
4 (design review E6, open).
