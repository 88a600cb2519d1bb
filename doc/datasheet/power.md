# Power in lock

## 1. Measurement

The power is measured in the loop bench's transistor run (loop datasheet,
section 3): every analog block on transistors with the sixteen lane loads,
and the logic in d_cosim closing the loop from the presets that the same
bench found in its own open-loop runs. No other run and no committed table
feeds the figure.

Each block is fed from its own supply source. The bench writes a copy of the
top level (`osarq_split.sp` in the transistor run's folder, generated from
`analog/osarq.sp` at every run by `osarq/loopsupply.py`) in which the supply
pin of each instance is moved to a port of its block, and the deck drives
each port from its own 1.2 V source. The blocks are not changed. A supplied
instance that belongs to no block of the split fails the bench, so a new
block cannot drop out of the sum. The REF buffers of the bench stay on the
shared vddd source, which no block draws from, and are not counted.

The blocks and their supplies are listed below.

| Supply | Blocks (top-level instances) |
|---|---|
| vdda | dco (xdco), peakdet (xpk), comparator (xcmp), bias (xbias) |
| vddc | divider (xdiv), predriver (xpi, xpq), lane_driver (xli0 to xli3, xlq0 to xlq3) |
| vddd | converter (xc0, xc90, xc180, xc270 and the four inverter loads xd90a, xd90b, xd180, xd270), tspc (xfb), retimer (xrt), tdc (xtdc) |

The power of each block is its source current averaged over the four whole
reference cycles from REF edge 5 to REF edge 9, by the trapezoid rule on the
simulator's time points, times 1.2 V. These are the last four cycles of the
run. The loop has been closed there for four cycles and tracks the run's
100 ps shift of REF, and the DCO's swing has had the longest time to settle.
The cycles before the shift are left out, because the loop is enabled only
at CKR edge 1 and the TDC's first conversion starts from an FBR edge that
came long before REF (note loop-tdc-reset-word).

Over the same window the bench prints the DCO frequency (from the rising
zero crossings of the tank) and the slope of its cycle frequency, the FB
frequency, the tank's peak in the first and last cycle and the swing's slope,
the DCO's power in the first and last cycle, and the TDC counts and fine
codes that the logic logged there. The window counts as in lock when the
DCO lies within 0.1 % of 4.0 GHz, FB within 0.1 % of 125 MHz and no logged
count at either end of the TDC's range. Otherwise `power_mw` is not printed
and the row fails. The counts are not held to a few steps of the zero here,
because the 100 ps shift alone moves them by about 9 steps.

The logic's power (section 3) is read at tt only, because the script maps
to the typical library. At ss_hot and ff_cold the bench prints the analog
blocks' power and no `power_mw`, and the row is judged at tt.

## 2. Results

All analog figures come from the schematic (estimated wire loads, no block
is drawn) in the run `signoff sim signoff/osarq.toml loop --corner tt -j 1
--out build/loop-tt` at commit 78f12c5. The logic's figure comes from its
mapped netlist (section 3) in the same run. The presets that the bench found
were band 32, fine 562, bias 1, res 911, G 5678, zero 332 and P 352.

The lock figures over the window are listed below.

| Figure | Value |
|---|---|
| Window, REF edges 5 to 9 | 114.27 to 146.28 ns |
| DCO frequency | 3.99711 GHz (-0.072 %) |
| Slope of the DCO cycle frequency | +9.4 kHz a ns |
| FB frequency error | -0.073 % |
| Tank peak, first and last cycle | 0.685 V, 0.679 V |
| Swing slope | -0.36 % each 10 ns |
| TDC counts logged in the window (zero 20.75) | 12 to 13 |
| Fine code in the window | 420 to 435 |

The power of each block is listed below.

| Block | Supply | mW |
|---|---|---|
| dco | vdda | 6.057 |
| peakdet | vdda | 0.074 |
| comparator | vdda | 0.049 |
| bias | vdda | 0.180 |
| divider | vddc | 4.554 |
| predriver (2) | vddc | 6.215 |
| lane_driver (8) | vddc | 25.370 |
| converter (4, with 4 inverter loads) | vddd | 1.104 |
| tspc | vddd | 0.161 |
| retimer | vddd | 0.414 |
| tdc | vddd | 0.220 |
| logic (section 3) | | 18.273 |
| Total (loop.power_mw) | | 62.670 |

The loop tracks the 100 ps shift in the window, so the DCO runs 0.07 %
slow and the logged counts lie 8 steps below the zero (the REF-to-FBR
deviation ends at -72 ps, loop datasheet). The DCO's swing still falls by
0.36 % each 10 ns there, and its power fell from 6.079 mW in the first cycle
of the window to 6.039 mW in the last, about 0.013 mW a cycle. Before the
shift the swing fell by 2.8 % each 10 ns, so the window starts late enough
for the DCO's figure to lie within a few hundredths of a mW of its settled
value (note power-dco-swing-settling).

The power against the architecture's budget is listed below.

| Budget group | Budget, mW | Measured, mW |
|---|---|---|
| DCO, peak detector, comparator, bias (vdda) | 6 | 6.36 |
| CML divider | 5 | 4.55 |
| Phase buffers, 2 pre-drivers and 8 lane drivers | 31 | 31.59 |
| Converters, TSPC divider, retimer, TDC (vddd) | 5 | 1.90 |
| Logic at 125 MHz | 4 | 18.27 |
| Total, limit 90 | 51 | 62.67 |

The row is met with 27.3 mW to spare. The vdda group is 6 % over its share
because the redesigned DCO draws 6.06 mW at its calibrated codes (bias 1,
res 911), the phase buffers are 2 % over theirs, and the logic is 4.6 times
its share because nearly every flip-flop takes CKR on every cycle (note
power-logic-clock-load).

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

The loop bench runs the script with the presets it found, after its settling
run and beside its transistor run, and fails the logic's figure unless every
pin is annotated and the TDC count of the script's window stays within 3
steps of the zero. Its figures in the run of section 2 are listed below.

| Figure | Value |
|---|---|
| Cells, of which flip-flops | 16,209, 2,369 |
| TDC count in the script's window (zero 20.75) | 20 to 21 |
| Fine code in the script's window | 549 to 566 |
| Cells (internal, switching, leakage) | 16.94 mW |
| CKR net, 7.42 pF of clock pins | 1.34 mW |
| Logic (loop.power_logic_mw) | 18.27 mW |

## 4. Cost

The split adds eleven supply sources and one probe file to the transistor
run, which the loop bench runs in any case. The logic's synthesis,
gate-level run and OpenSTA took 33 s of CPU in the run of section 2
(`cpu_s_logic`), on the worker that the settling run had freed, so they add
no wall time. The bench's cost is given in the loop datasheet, section 6.
