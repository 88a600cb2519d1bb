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

Every figure below was simulated on the schematic with estimated wire loads,
and no block is drawn or extracted yet. Every figure in the two row tables
comes from one whole sign-off run, `CI=true bash .ci/run` on a clean clone
of commit c10e36a with nothing beside it, which ended `SIGNOFF OPEN` with
exit 0, 30 of 38 items passed, the planted band-search fault caught and
every miss on the pending list. The rows of the specification are listed
below with their limits.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|
| dco_fmin | at most 3.9 GHz | 3.706 | 3.570 | 3.851 | dco | schematic |
| dco_fmax | at least 4.1 GHz | 4.282 | 4.148 | 4.418 | dco | schematic |
| band_overlap | at least 20 % | 30.3 | 28.6 | 45.4 | dco | schematic |
| fine_step | at most 40 kHz | 23.2 | 19.6 | 20.5 | dco | schematic |
| quadrature_spacing at the lanes' sampler crossings, worst of 8 seeds | at most 3 ps | 2.92 | 4.34 (not met) | 2.69 | quadrature | schematic |
| tdc_step (4) | under 12 ps | 10.34 | 10.27 | 9.07 | tdc | schematic |
| tdc_span (4) | at least 250 ps | 403 | 401 | 354 | tdc | schematic |
| loop_bandwidth, least and greatest of 24 locks (2, 5) | 1.2 to 1.8 MHz | 1.581 to 1.634 | 1.586 to 1.624 | 1.595 to 1.613 | model | model and RTL, block figures from schematic |
| loop_peaking, greatest of 24 locks (2, 5) | at most 1 dB | 0.63 | 0.63 | 0.63 | model | model and RTL, block figures from schematic |
| lock_time, worst of 16 locks from reset (2, 5) | at most 20 us | 17.72 | 18.72 | 19.10 | model | model and RTL, block figures from schematic |
| power, whole IP in lock with 16 lane loads (3) | at most 90 mW | 62.7 | | | loop | schematic, logic from its mapped netlist |
| logic_bench, failed cases | 0 | 0 | | | logic | RTL around the plant model |
| logic_reset, unknown outputs | 0 | 0 | | | logic | RTL |
| lock_typical | at most 25 ps | 5.79 | | | loop (1) | settling run, schematic TDC |
| lock_corners | at most 25 ps | 5.79 | 3.33 | 6.03 | loop (1) | settling run, schematic TDC |
| model_agreement | at most 20 % | 2.14 | 0.92 | 4.58 | loop (1) | transistor run, schematic |
| lane_duty (stretch, no limit) | | 1.47 % | 1.64 % | 0.92 % | loop (1) | transistor run, schematic |
| lane_dj (stretch, no limit) | | 0.70 ps | 1.45 ps | 0.59 ps | loop (1) | transistor run, schematic |

(1) The loop bench runs the two-run scheme of `doc/datasheet/loop.md` at
the amplitude codes of its own searches on a lighter deck checked against the light
deck (bias 1, res 911; bias 2, res 742; bias 1, res 797 at tt, ss_hot and
ff_cold in the run of the table). The settling run (TDC on transistors, the
logic in d_cosim, a behavioural DCO and dividers fitted to the open-loop DCO
runs) gives the lock rows over its last 32 of 80 cycles. Its figure stands
only beside a ten-cycle run of every block on transistors that started in
lock, counted ten REF and ten FBR edges and corrected the right way, and
that run gives model_agreement. The loop bench took 4,478, 4,027 and 4,816 s
of CPU and 46, 42 and 47 minutes of wall time at tt, ss_hot and ff_cold.

(2) The model bench locks the RTL from reset in cocotb around a plant model
that takes the corner's DCO gain (read after the frequency has settled),
band step, band and fine code of 4.0 GHz, TDC step and TDC conversion timing
from the bench's own runs and the rest from the committed corner table,
sixteen times with the start phase, the band residual and the restart delay
drawn, and four times each with the DCO gain 12 % lower and higher. The
plant's TDC loses an edge that falls inside its line's reset, as the
transistor TDC does, and takes its sign from the TDC's PFD. The bandwidth
and peaking are those of the loop that each lock closed, with the K that the
logic formed from its own readings and the plant's true gains. The logic's
gain error stayed within -1.15 to +1.77 % over the three corners
(`doc/datasheet/loop.md`). The median lock took 16.09, 17.07 and 16.74 us,
and no lock stepped a band in acquisition. The plant has no code at which the tank stops or falls
under the low threshold, so these locks do not take the restart that the
calibration on transistors takes at ss_hot and ff_cold (note
calibration-dead-read-in-trial). The logic bench (`make rtl`) runs its cases around the same
plant model with each corner's committed block figures
(`osarq/plant_corners.json`).

(3) The loop bench's transistor run at tt feeds each block from its own
supply source and averages the currents over REF edges 5 to 9, where the
loop tracks the run's 100 ps shift. The logic's power comes from its mapped
netlist at the codes of the same run (`doc/datasheet/power.md`, whose table
by block is from a loop bench run at commit 78f12c5 that read 62.67 mW).

(4) The TDC's sign comes from a PFD of its own (note
tdc-lost-edge-band-search). The tdc and tdc_slip benches gave the same
figures in runs of commit ac12d8f outside the sign-off run.

(5) On the earlier TDC, whose sign came from the line, the model bench with
the same plant (commit 0b23858, `signoff sim signoff/osarq.toml model
--corner C`) locked none of 16 trials at ss_hot, each ending in cal_fail at
band 0, and 10 of 16 at ff_cold, so lock_time was missed at both. The model
bench runs of commit ac12d8f gave the figures of the table.

The rows swing_calibrated, ref_spur, jitter and the three flow rows have no
figure in the sign-off run, and `signoff/pending` lists them with the reason.

The design's own rows, in `signoff/osarq.toml`, hold the DCO's margins for
the calibration, the TDC near its lock point and beyond its span, and the
dead-tank check in lock.
They are listed below.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|
| dco_start_gain, 4.0 GHz band | at least 2 | 3.32 | 3.06 | 3.51 | dco | schematic |
| dco_start_gain_band0 | at least 2 | 2.71 | 2.20 | 3.18 | dco | schematic |
| dco_start_gain_band63 | at least 2 | 4.00 | 3.41 | 4.54 | dco | schematic |
| dco_res_target, 4.0 GHz band | 154 to 869 | 215.6 | 252.2 | 217.3 | dco | schematic |
| dco_res_target_band0 | 154 to 869 | 316.5 | 414.5 | 279.1 | dco | schematic |
| dco_res_target_band63 | 154 to 869 | 166.1 | 247.7 | 150.5 (not met) | dco | schematic |
| dco_knee_margin | at least 10 % at ss_hot | | 19.0 | | dco | schematic |
| dco_bank_loss_band63 | at most 5 % | 1.79 | 1.31 | 2.32 | dco | schematic |
| tdc_period_margin (4) | at least 3 steps | 6 | 5 | 5 | tdc | schematic |
| tdc_lock_bin (4) | at most 16 ps | 14 | 12 | 12 | tdc | schematic |
| tdc_lock_bubbles (4) | 0 | 0 | 0 | 0 | tdc | schematic |
| tdc_saturated_sign (4) | 0 | 0 | 0 | 0 | tdc | schematic |
| tdc_slip_wrong_side (4) | 0 | 0 | 0 | 0 | tdc_slip | schematic |
| deadcheck_phase_hit | at most 1 ps | 0.0072 | 0.0066 | 0.0341 | deadcheck | schematic |
| deadcheck_running_read | 1 | 1 | 1 | 1 | deadcheck | schematic |
| deadcheck_stopped_read | 0 | 0 | 0 | 0 | deadcheck | schematic |

The figures that the benches print beside the rows are listed below for the
typical corner. The loop bench's figures come from the same sign-off run of
c10e36a; the others name their run in the datasheet of their block.

| Figure | tt | Bench | Source |
|---|---|---|---|
| Loop bench's amplitude codes (bias, res) and swing against the 0.720 V target | 1, 911, 0.720 V | loop | schematic |
| Loop bench's band and fine code for 4.0 GHz, fine gain | 32 / 562, 22.0 kHz per LSB | loop | schematic |
| TDC zero and period readings in the loop deck | 21.0 and 22.375 steps | loop | schematic |
| Power by supply: vdda, vddc, vddd (analog), logic | 6.36, 36.14, 1.93, 18.27 mW | loop (3) | schematic, logic mapped netlist |
| DCO, divider, pre-drivers, lane drivers | 6.06, 4.55, 6.21, 25.37 mW | loop (3) | schematic |
| Divider drive, differential peak (0.95 of the target) | 0.684 V | quadrature | schematic |
| Lane 20-80 % edge, slowest mean of 8 seeds (ss_hot 64.9 to 66.1 ps, over the 60 ps aim) | 50.5 to 52.6 ps | quadrature | schematic |
| Divider with its clock stopped | runs at 4.10 GHz, 0.18 V on I (ff_cold 4.38 GHz; ss_hot stops) | div2_stopped (not in the sign-off run) | schematic |
| Peak detector settling after pd_rst, comparator latency | 18.2 ns and 1.40 ns (ss_hot 28.1 and 1.91, ff_cold 12.6 and 1.11) | peakdet (not in the sign-off run) | schematic |

## 3. Set-up

The project needs the tools below on the PATH, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`.

| Tool | Use |
|---|---|
| signoff | sign-off of every row of the specification; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with d_cosim | block benches, loop decks |
| Icarus Verilog 13 | logic in d_cosim, reset test, logic bench |
| Yosys with read_slang | synthesis check of the logic, mapped netlist for the loop bench's power figure |
| OpenSTA (sta) | the logic's power on its mapped netlist (loop bench at tt) |
| Python 3.11 with numpy, pytest, matplotlib, cocotb 2.1 | loop model, measurements, plots, logic bench around the plant model |

The main job runs the loop bench at one corner, shows its progress while it
runs, draws the lock transient to `doc/plots/lock_transient.png`, prints a
summary of its figures and then the verdict of `signoff sim`, whose exit
status it passes on:

    make loop CORNER=tt

It takes about 40 minutes at one corner on an 8-core machine at the
yardstick (two ngspice processes at once; 34 minutes at tt inside the
sign-off run of 21bdc2a).

The tests run the unit tests and the whole sign-off, whose logic bench runs
the logic tests:

    make test

The sign-off gives signoff three cores fewer than the machine has (`-j 5` on
8 cores, half the cores below 6), because the loop bench runs two ngspice
processes at each of its three corners and no more processes than cores
should run. After the verdict `.ci/run` prints the CPU and wall time of every
bench run and corner (`scripts/bench_cost.py` over the run folders): command
benches print their own `cpu_s` and `wall_s`, and a deck bench, which prints
no CPU, is timed by its files.

`signoff` is a tool that the project needs and does not contain. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which `make test`
prints before the run. `.ci/run` installs cocotb from PyPI for the logic
bench. `.ci/run` prints the wall time of `make test` and
the CPU time of every process under it, and each command bench prints the CPU
time of its own ngspice runs (`cpu_s`).

The sign-off run behind section 2 (commit 21bdc2a, `CI=true bash .ci/run`
on a clean clone, nothing else running) took 2,833 s (47.2 minutes) of wall
time for `make test` and 18,415 s of CPU in all processes (305.8 min user,
1.2 min system), on a machine whose yardstick, the deadcheck bench of
f1b24c0 at tt run alone (`signoff sim signoff/osarq.toml deadcheck --corner
tt -j 1`), took 558 s of CPU, as the reference machine's 560 s. The run is
therefore 47 minutes and 307 CPU-minutes at the yardstick, against 40
minutes and about 200 CPU-minutes that would leave a machine half as fast
well inside CI's 120 minutes; on such a machine it would take about 95
minutes. The table that `.ci/run` printed is in `doc/datasheet/loop.md`
section 6, bench by bench against its budget, with the floor that bench
cuts alone cannot go below. The loop bench starts first, and its three
corners took 34, 30 and 36 minutes.

## 4. Blocks

Each analog block is one hand-written SPICE subcircuit in `analog/`, with the
reasons for its sizes beside the devices, and `analog/osarq.sp` joins them.
Digital inputs enter every block through kit inverters or buffers, so every
edge is real. The blocks are listed below with their transistor instances
(kit cells counted by their transistors, `m` on kit devices counted once).

| Block | Ports | Transistors | Function |
|---|---|---|---|
| coil | p n vss | 0 | 0.5 nH pi model, Q = 11 at 4 GHz, outside the drawn block |
| dco | outp outn coarse[5:0] fine_t[30:0] fine_b[4:0] bias[2:0] res[9:0] vdda vss | 248 | class-C current-reuse core, coarse cap_cmim bank, fine MOS array, gate-bias and source-resistor DACs |
| peakdet | inp inn vpk vref rst low vdda vss | 16 | AC-coupled peak detector with a replica reference of 0.6 x VDD and a low threshold for a stopped tank |
| comparator | inp inn clk out vdda vss | 35 | preamplifier, StrongARM latch and SR latch, offset untrimmed |
| div2 | ckp ckn ip in qp qn vbn vddc vss | 14 | quadrature CML divide-by-2 |
| phase_buffer | inp inn outp outn vbn vddc vss | 3 | CML stage, used as pre-driver (2) and lane driver (8) |
| cml2cmos | inp inn out vddd vss | 12 | CML to CMOS, four identical copies give CK0, CK90, CK180 and CK270 |
| tspc_div16 | ck restart fb vddd vss | 59 | TSPC divide-by-16, restart resynchronised on CK0 |
| retimer | ref fb ck0 ck180 ck270 ckr_sel ckr fbr fbr2 vddd vss | 107 | FBR, FBR2 and CKR (REF sampled on CK180 delayed to track FBR), glitch-free CKR switch |
| tdc | ref fbr fbr2 sel[1:0] dither[1:0] clr word[39:0] sign done vddd vss | 1,134 | 40-stage vernier with custom arbiters, line flops and a separate tri-state PFD for the sign, output register loaded by done |
| bias | vbn vdda vss | 9 | beta multiplier with start-up, 100 uA unit for the CML tails |
| osarq (top) | see `analog/osarq.sp` | 1,740 | whole analog IP with 16 lane-driver outputs |

The coil has a vss port beside the plan's p and n, because the shunt branches
of its pi model return to the substrate. The peak detector has a reset input
(rst), which the calibration uses before each trial, and a threshold select
(low), which the check for a stopped tank raises without a reset. The TDC's period
reading P is word(sel = 2) less word(sel = 3), because FBR2 reaches the start
side one DCO period after FBR and reads lower.

Block design notes are in `doc/datasheet/`, the register map in
`doc/datasheet/registers.rst`, the loop and its benches in
`doc/datasheet/loop.md`, the design review in `doc/design_review.rst` and
every design failure met so far, with its cause and fix, in `doc/notes/`.

## 5. Logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, under
the top `osarq_logic`, clocked by CKR. After reset the sequencer runs the
start-up wait, the bias search and the resistor SAR from the strongest codes,
the band search at the calibrated codes, both calibration steps again at the
chosen band, the zero and period readings, acquisition, the fine-gain
estimate and lock (`sequencer`, `amp_cal`, `band_search`, `tdc_average`,
`gain_estimate`, `lock_detect`). A trial resets the peak detector once the
code has changed and reads the comparator after the detector has settled.
A trial whose vote is below the target ends with a reading at the low
threshold, so a stopped tank is seen even while the divider runs on its own.
While the loop runs, the same check raises only the low threshold and never
resets the detector, whose reset would load the tank, and no check falls
inside the fine-gain estimate; a dead DCO restarts the sequence, and after three restarts
the logic sets cal_fail with every register readable. `fb_monitor`, clocked
by REF, returns CKR to REF when FB stops. `tdc_decode` and `loop_filter`
form the error and the normalised PI filter; the proportional term reaches
the fine code two CKR edges after its word and the integral term three edges
later. `regs` holds the register block of `doc/datasheet/registers.rst`:
every code readable and overridable, the status, the calibration results and
every wait and decision count of the sequence.

In the loop decks the logic runs in ngspice's d_cosim through
`benches/logic_cosim.sv`, in manual mode, with preset registers written on a
boot clock before the first CKR edge. The logic bench (`make rtl`,
`tests/rtl/run.sh`) runs the reset test in Icarus, the loop filter's own
bench, a Yosys synthesis, the d_cosim smoke deck and the cocotb bench
`tests/logic/`, which closes the RTL around a cycle model of the analog side
(`osarq/plant.py`) with each corner's block figures
(`osarq/plant_corners.json`, written by `scripts/plant_table.py` from the
logs of a whole sign-off run, with the detector's settling and the
comparator's latency from the peakdet bench and the bias code where the
present DCO's step 1 ends, bias 0). The model bench (`osarq/modelbench.py`)
locks the same RTL from reset around that plant with the blocks' figures of
its own run. `scripts/logic_sta.sh` maps the logic to the
slow library and times CKR at 7.4 ns, its shortest retimed period before
lock, with a 5 % derate; the OpenROAD flow has not been run, and the quick
mapping leaves -0.05 ns on its register paths (pending row flow_setup).

## 6. Open items

`signoff/pending` lists every row that is not met yet, with its reason, and
every part of the specification that is not built yet. In short:

- The calibration bench on transistors is built (`make calibration`,
  `benches/calibration.toml`), but a mismatch sample costs about an hour of
  CPU, so its 15 samples are not in the sign-off run. Its nominal runs
  (commit 6d73ef5, schematic) ended 1.12, 0.36 and 1.39 % above the target at
  tt, ss_hot and ff_cold, in 2,584 to 3,556 s of CPU (row swing_calibrated
  pending, `doc/datasheet/calibration.md` section 6).
  Its planted fault (comparator inputs swapped) is caught there but is not in
  the sign-off run either.
- The DCO's gate-bias network was redesigned (note dco-bias-step-redesign,
  section 7): calibration step 1 searches the gate bias at res 840, where the
  tank is current limited, on a stiff thermometer-decoded bias node, and
  both gates see 2.9 kohm of bias load. In scratch runs step 1 ended at
  bias 2 to 4 and step 2 at 640 to 785, every trial kept the tank at 0.6 of
  the target or more, and each code step settled in under about 45 ns. The
  dco bench runs both searches at the 4.0 GHz band in its own run and prints
  these figures. The current at the calibrated codes is 5.2 to 6.8 mA,
  above the earlier design's 4.2 mA (pending dco_bias_step). The calibration
  bench's recorded runs, including a mismatch sample at ss_hot that ended
  12.9 % below the target (note calibration-kick-decay-read), were made on
  the earlier DCO and have not been repeated on this one.
- The quadrature spacing at the lanes' sampler crossings is 4.34 ps at
  ss_hot on the schematic (row quadrature_spacing pending); the divider and
  lane drivers are to be sized for mismatch with the drawn divider.
- The jitter estimate, the spur bench and the OpenROAD flow of the logic are
  not built. The quadrature divider is not drawn or extracted. Two faults
  are planted (a band search that keeps the slower band, in the sign-off
  run, and swapped comparator inputs, beside the calibration bench), and two
  are not built.
- The logic draws 18.3 mW on its mapped netlist against the 4 mW budget,
  because nearly every flip-flop takes CKR in lock (note
  power-logic-clock-load). The DCO draws 5.05 mA in lock at tt against the
  4 mA budget (design review F7). At ff_cold the resistor code at the swing
  target at band 63 is 150.5, under the window's 154 (row
  dco_res_target_band63 pending, design review F5). The sign-off run takes
  about 359 CPU-minutes and 57 minutes at the yardstick of the architecture's
  budget, over its 330 and 50, and the loop bench's wall time at tt and
  ff_cold is 41 and 43 % of its minutes. The lane edges at ss_hot are 65 to 66 ps
  against the 60 ps aim, because every buffer stage passes the divider's
  edge at a gain near one (note quadrature-buffer-edges).
