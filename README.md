# Osarq

Osarq is an integer-N all-digital PLL for IHP SG13G2 at 1.2 V. It makes the
shared four-phase receive clock for a bank of four half-rate serial lanes at
4 Gb/s. A 125 MHz reference and N = 32 give 4.0 GHz in a class-C
current-reuse LC DCO with two-step amplitude calibration. A quadrature CML
divide-by-2 makes four 2.0 GHz phases, each buffered to four lane loads, and a
TSPC divide-by-16 closes the feedback. A vernier TDC measures the phase error
and SystemVerilog logic runs the PI loop filter on the retimed reference.

The oscillator is the class-C current-reuse VCO of "A Class-C Type Wideband
Current-Reuse VCO With 2-Step Auto Amplitude Calibration (AAC) Loop" (Korean,
sections II and III), carried from 0.13 um into this kit. Its varactor gives
way to DCO codes: the wide tuning range becomes a 6-bit cap_cmim coarse bank,
wide enough to absorb the corners, plus a 10-bit fine array of MOS capacitors.
The two calibration knobs of the paper stay: a 3-bit gate-bias DAC for the
negative-Gm bias (step 1) and a 10-bit source-resistor DAC of parallel rppd
branches for the DC current and swing (step 2).

## 1. Block diagram

```
REF ──┬──────────────────────────────────────────────┐
      │  ┌──────────┐ CKR   ┌────────────────────┐    │
      ├─►│ retimer  │──────►│  logic (d_cosim)   │    │
      │  │ FBR,FBR2 │       │ tdc_decode, PI,    │    │
      │  └─▲──▲───┬─┘       │ regs               │    │
      │    │  │   │         └──▲───────────┬─────┘    │
      │    │  │   ▼            │ word      │ coarse, fine, bias, res
      └────┼──┼►┌──────────┐   │           ▼
           │  │ │   TDC    │───┘    ┌────────────────┐ tank ┌──────────┐
      FB   │  │ └──────────┘        │ DCO 4.0 GHz    │─────►│ peakdet +│──► comp
   ┌───────┴┐ └───────────┐         │ coil (pi model)│      │ comp     │
   │TSPC ÷16│◄── CK0 ─────┤         └───────┬────────┘      └──────────┘
   └────────┘   ┌─────────┴──┐  I,Q  ┌──────▼─────┐
                │ 4 cml2cmos │◄──────│ CML ÷2 I/Q │──► phase buffers ──► 16 lane loads
                └────────────┘       └────────────┘     bias: beta multiplier
```

## 2. Results

Every figure below was simulated on the schematic with estimated wire loads;
no block is drawn or extracted yet. The figures come from one whole sign-off
run (`make test` on a clean clone), made before the last changes to the loop
bench: the open-loop frequency window, the start-up allowance of the
transistor run and its test of lock. The tt figures of the model and loop
benches come from `signoff sim signoff/osarq.toml model --corner tt` and
`... loop --corner tt` after those changes, because the whole run stopped at tt
on the frequency window (note loop-dco-frequency-window). The rows are listed
below with the limits of the specification.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|
| dco_fmin | at most 3.9 GHz | 3.690 | 3.554 | 3.836 | dco | schematic |
| dco_fmax | at least 4.1 GHz | 4.475 | 4.363 | 4.551 | dco | schematic |
| band_overlap | at least 20 % | 38.5 | 29.6 | 54.0 | dco | schematic |
| fine_step | at most 40 kHz | 24.2 | 24.4 | 25.4 | dco | schematic |
| quadrature_spacing, worst of 8 seeds | at most 3 ps | 2.38 | 2.51 | 2.68 | quadrature | schematic |
| tdc_step | under 12 ps | 10.50 | 10.84 | 9.29 | tdc | schematic |
| tdc_span | at least 250 ps | 409 | 423 | 362 | tdc | schematic |
| loop_bandwidth | 1.2 to 1.8 MHz | 1.480 | 1.480 | 1.480 | model | model, block figures from schematic |
| loop_peaking | at most 1 dB | 0.61 | 0.61 | 0.61 | model | model, block figures from schematic |
| lock_typical | at most 25 ps | not met (1) | | | loop | settling run at tt: not finished when this table was written |
| lock_corners | at most 25 ps | not met (1) | not met (2) | not met (1) | loop | settling runs at ss_hot and ff_cold: 7.4 and 12.6 ps |
| model_agreement | at most 20 % | not met (1) | not met (2) | not met (1) | loop | settling runs at ss_hot and ff_cold: 5.3 and 5.8 % |
| lane_duty (stretch) | none | | | 0.93 % | loop | transistor run, not in lock |
| lane_dj (stretch) | none | | | 3.9 ps | loop | transistor run, not in lock |
| logic_reset | 0 unknown outputs | 0 | | | logic | Icarus |

(1) The ten-cycle transistor run did not start in lock. Its presets come from
open-loop DCO runs whose divider outputs are unloaded, and the whole deck runs
0.3 to 0.4 % fast, so the first TDC readings saturate and the deviation grows
(to -261 ps at ff_cold). (2) At ss_hot the DCO stops in the whole transistor
deck. The settling runs (TDC on transistors, logic in d_cosim, behavioural DCO
and dividers fitted to the open-loop runs) settle within the limit and follow
the model, but the two-run scheme needs both runs, so the lock rows and the
model agreement stay open. The lock transient of the settling run at ss_hot is
drawn in `doc/plots/lock_transient.png` by `scripts/plot_lock.py`.

The rows swing_calibrated, ref_spur, lock_time, jitter, power, logic_bench,
flow_setup, flow_hold and flow_route have no bench yet, and `signoff/pending`
lists them with the reason. The figures that the benches print beside the
rows are listed below for the typical corner.

| Figure | tt | Bench | Source |
|---|---|---|---|
| DCO band and fine code for 4.0 GHz | 29 / 701 | dco | schematic |
| DCO fine gain | 22.1 kHz per LSB | dco | schematic |
| DCO current at bias 7, res 512 | 9.26 mA | dco | schematic |
| DCO differential peak swing | 0.70 V | dco | schematic |
| TDC zero and period readings | 19 and 24 steps | tdc | schematic |
| TDC bubbles, of 29 readings (ss_hot 17) | 3 | tdc | schematic |
| Lane swing at the loads, least | 0.52 V | quadrature | schematic |
| Lane 20-80 % edge, worst (ss_hot 63 ps, over the 60 ps aim) | 51 ps | quadrature | schematic |
| Divider, buffers and converters power | 36 to 38 mW | quadrature | schematic |

## 3. Set-up

The project needs the tools below on the PATH, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| signoff | sign-off of every row of the specification; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with d_cosim | block benches, loop decks |
| Icarus Verilog 13 | logic in d_cosim, reset test, logic bench |
| Yosys with read_slang | synthesis check of the logic |
| Python 3.11 with numpy, pytest, matplotlib | loop model, measurements, plots |

The main job runs the closed loop at the typical corner and draws its lock
transient to `doc/plots/lock_transient.png`:

    make loop CORNER=tt

The tests run the unit tests, the logic tests and the whole sign-off:

    make test

`signoff` is a tool that the project needs and does not contain. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which `make test`
prints before the run. The cocotb bench around the model is not built yet,
so cocotb is not installed.

## 4. Blocks

Each analog block is one hand-written SPICE subcircuit in `analog/`, with the
reasons for its sizes beside the devices, and `analog/osarq.sp` joins them.
Digital inputs enter every block through kit inverters or buffers, so every
edge is real. The blocks are listed below with their transistor instances
(kit cells counted by their transistors, `m` on kit devices counted once).

| Block | Ports | Transistors | Function |
|---|---|---|---|
| coil | p n vss | 0 | 0.5 nH pi model, Q = 11 at 4 GHz, outside the drawn block |
| dco | outp outn coarse[5:0] fine_t[30:0] fine_b[4:0] bias[2:0] res[9:0] vdda vss | 247 | class-C current-reuse core, coarse cap_cmim bank, fine MOS array, gate-bias and source-resistor DACs |
| peakdet | inp inn vpk vref rst vdda vss | 10 | AC-coupled peak detector with a replica reference of 0.6 x VDD |
| comparator | inp inn clk out vdda vss | 35 | preamplifier, StrongARM latch and SR latch, offset untrimmed |
| div2 | ckp ckn ip in qp qn vbn vddc vss | 14 | quadrature CML divide-by-2 |
| phase_buffer | inp inn outp outn vbn vddc vss | 3 | CML stage, used as pre-driver (2) and lane driver (8) |
| cml2cmos | inp inn out vddd vss | 12 | CML to CMOS, four identical copies give CK0, CK90, CK180 and CK270 |
| tspc_div16 | ck restart fb vddd vss | 59 | TSPC divide-by-16, restart resynchronised on CK0 |
| retimer | ref fb ck0 ck180 ck270 ckr_sel ckr fbr fbr2 vddd vss | 89 | FBR, FBR2 and CKR, glitch-free CKR switch |
| tdc | ref fbr fbr2 sel[1:0] dither[1:0] clr word[39:0] sign done vddd vss | 924 | 40-stage vernier with custom arbiters, PFD of kit flip-flops, output register loaded by done |
| bias | vbn vdda vss | 9 | beta multiplier with start-up, 100 uA unit for the CML tails |
| osarq (top) | see `analog/osarq.sp` | 1,473 | whole analog IP with 16 lane-driver outputs |

The coil has a vss port beside the plan's p and n, because the shunt branches
of its pi model return to the substrate. The peak detector has a reset input
(rst), which the calibration uses before each trial. The TDC's period
reading P is word(sel = 2) less word(sel = 3), because FBR2 reaches the start
side one DCO period after FBR and reads lower.

Block design notes are in `doc/datasheet/`, the register map in
`doc/datasheet/registers.rst`, the loop and its benches in
`doc/datasheet/loop.md`, the design review in `doc/design_review.rst` and
every design failure met so far, with its cause and fix, in `doc/notes/`.

## 5. Logic

The logic is synthesisable SystemVerilog in `rtl/`: `tdc_decode` (count of
ones, error against the zero, clamp at half a period, 2-bit LFSR dither),
`loop_filter` (PI filter normalised by K = G / P, fine code split into 31
thermometer and 5 binary lines), `regs` (register port with overrides of every
code, P and the fine gain) and the top `osarq_logic`. In the loop decks it runs
in ngspice's d_cosim through `benches/logic_cosim.sv`, which writes preset
register values on a boot clock before the first CKR edge. The sequencer, the
two calibration steps, the band search, lock detection and the FB monitor are
not built yet. Timing of the word-to-fine-code path is not closed at the slow
library (the note `doc/notes/logic-word-path-timing.md` gives the figures),
and the OpenROAD flow has not been run.

## 6. Open items

`signoff/pending` lists every row that is not met yet, with its reason, and
every part of the specification that is not built yet. In short:

- The closed loop is not yet shown in lock on transistors. The settling runs
  of the two-run scheme (TDC on transistors, behavioural DCO and dividers)
  settle within the lock limit at every corner that ran, and follow the model,
  but the ten-cycle transistor runs do not start in lock: the open-loop DCO
  runs that set their presets leave the divider's outputs unloaded, and at
  ss_hot the DCO stops in the whole deck (notes loop-transistor-frequency-offset
  and loop-ss-hot-dco-stops).
- The sequencer, both calibration steps, the band search, lock detection and
  the FB monitor are not in the logic, so the calibration bench, the lock time
  and the logic bench's failing-calibration case do not exist yet.
- The jitter estimate, the spur bench, the power bench and the OpenROAD flow of
  the logic are not built. The logic does not yet meet timing at the slow
  library.
- The quadrature divider is not drawn or extracted, and no fault is planted.
- The DCO draws 7 to 11.5 mA against its 4 mA budget and cannot reach the
  swing target at ss_hot. The lane edges at ss_hot are 62 to 63 ps against the
  60 ps aim. The REF setup margin of the retimer at ss_hot is 133 ps in lock,
  short of the 200 ps aim. The TDC shows bubbles at ss_hot.
