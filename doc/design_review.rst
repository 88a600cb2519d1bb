.. ----------------------------------------------------------------------------
.. design_review.rst    Osarq design review findings and their coverage
.. ----------------------------------------------------------------------------

=====================
Osarq design review
=====================

1. Scope
========

The plan was reviewed before any circuit was designed, by reviewers who were
given only the specification and the plan. Each finding below comes with the
case that failed, and the plan was changed for every one of them. No limit was
eased. The last column names the bench, row or test that covers the finding in
this project, or says that it is not built yet and what will cover it.

2. Findings
===========

The findings and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Swing and period calibrated at the reset band: at ss_hot the reset band runs at 3.75 GHz and at ff_cold at 4.15 GHz, so the swing at 4.0 GHz is 10 to 14 % off and P is 3.7 % short (1.83 MHz bandwidth).
     - serious
     - The resistor SAR runs again at the chosen band, and zero and P are measured after the band search.
     - logic bench (`make rtl`, cocotb cases around the plant model): the sequencer runs the bias search and the resistor SAR again from the start codes at the chosen band, and reads zero and P after the band search. Case low_capacitors starts with the reset band at 4.199 GHz and ends calibrated at band 6 with 0.737 V against 0.720 V and no cal_fail. The calibration bench on transistors (benches/calibration.toml, make calibration, outside the sign-off run for its cost of about an hour of CPU a sample) runs both steps at the reset band and again at the 4.0 GHz band in its first sample; only a nominal run at tt at the 4.0 GHz band has been made (+4.92 %, row swing_calibrated pending).
   * - R2
     - The TDC word was read while the conversion still ran: CKR rises 0.2 to 0.87 ns after REF and a conversion takes 1.1 to 2.6 ns, so P read 7 to 16 % low.
     - serious
     - An output register loaded by a done strobe, and one cycle of loop latency.
     - tdc bench: the word is read through the register with the input swept from 0 to 275 ps and the read clock from 0 to 500 ps after REF (figure read_errors).
   * - R3
     - The CKR sampler sat at its setup limit in lock: kit flops need 0.50 to 0.56 ns of clock-to-Q and setup at ss_hot against a 0.50 ns period.
     - serious
     - REF is sampled by TSPC flops on CK180 delayed by a chain of kit gates that tracks the FBR delay, so REF lands mid-window at every corner.
     - retimer bench (make retimer, schematic) with REF swept by 100 ps either side of lock. The margins in lock are 262 and 237 ps (setup and hold) at tt, 269 and 231 ps at ss_hot and 256 and 244 ps at ff_cold against the 200 ps aim, and the least margins of the sweep 162 and 136, 168 and 131, and 156 and 144 ps. Notes retimer-ref-margin and retimer-cold-slow-op.
   * - R4
     - I carried two converter loads and Q none, delaying I by 1.6 to 4.5 ps against a 3 ps limit.
     - serious
     - Four identical converters, one on each phase, all in the quadrature bench.
     - quadrature bench, row quadrature_spacing, taken at the zero crossings of each lane's I and Q pairs on both edges, 8 mismatch seeds at every corner, with the divider driven at the DCO's least calibrated swing (0.95 of 0.6 VDD) through the whole deck's wire loads: worst 2.92, 4.34 and 2.69 ps at tt, ss_hot and ff_cold, so ss_hot is pending (D5).
   * - R5
     - The divider restart delay biased the band decision by 2 to 8 MHz.
     - minor
     - Each trial pulls the phase into the TDC span with faster codes after the restart, then decides by the first exit from the span or by the drift of the reading, and the last step keeps the nearer band.
     - logic bench case band_sweep: 18 band positions in 0.5 MHz steps with the divider's restart delay drawn from 0.3 to 1.3 ns, worst lock code 194.6 codes from mid-scale against 250.6 (half a band plus 10 % of mid-scale), and nearer_band. The first band search failed 12 of the 18 positions, because after a restart both readings stayed saturated late (note logic-band-search-restart); each trial now pulls the phase into the span before it measures.
   * - R6
     - The logic clock stopped with the DCO: a comparator stuck high walks the bias code to 0, CKR stops and cal_fail is never set.
     - serious
     - A REF-clocked monitor returns CKR to REF when FB stops. A dead DCO is taken at the tank (C1), because the divider can keep FB running.
     - logic bench cases comp_stuck_high, comp_stuck_low and weak_tank: each ends in cal_fail with the start codes held and the registers readable (after 469, 584 and 146 cycles). Case stop_after_lock_ss_hot, where FB and the retimed CKR stop with the tank, sees the FB monitor return CKR to REF and the sequence restart. A dead DCO is taken at the tank (C1).
   * - R7
     - Acquisition started with the TDC saturated and railed the fine code (599 codes written).
     - serious
     - Restart before acquisition, error clamped at half a period, rail counted only on the integrator after 16 cycles out of saturation.
     - logic bench case phase_and_offset (start phase and band offset swept, no band step in a correct band) and the clamp in the loop filter's Icarus bench. A rail held with the word saturated toward it also counts after 256 cycles, so a loop one band off steps (case loss_of_lock, note logic-acquisition-rail).
   * - R8
     - The restart crossed from CKR to CK0 unsynchronised, so the first FB edge could land anywhere within 4 ns.
     - serious
     - The restart is resynchronised on CK0 inside the divider.
     - tspc_restart bench (make tspc-restart, schematic): 100 restarts across one CK0 period in 5 ps steps at every corner. The first FB edge lands on one of two adjacent CK0 edges (spread 495 ps), the synchroniser's own uncertainty, never a cycle further.
   * - R9
     - The lock rows passed an unsettled loop: a 5 ps step slows the tank by 5.3 MHz and a peak-to-peak figure passed a railed loop.
     - serious
     - The lock figure is the deviation of the REF-to-FB edge time over the last 32 cycles from its value before the 100 ps shift; the DCO bench and the loop deck share the 5 ps step.
     - loop bench (rows lock_typical, lock_corners) with the deviation defined as in the fix: 10.11, 5.18 and 10.32 ps at tt, ss_hot and ff_cold (`signoff sim signoff/osarq.toml loop --corner C`, settling run beside a transistor run started in lock), its measurement tests, and the dco_step bench (make dco-step, schematic, tt, first fine array): 3.9507 GHz at a 5 ps step against 3.9546, 3.9552 and 3.9548 GHz at 2, 1 and 0.5 ps. The loop bench finds its presets in its own deck at the same 5 ps step. The planted loop that never corrects is not built yet.
   * - R10
     - The TDC error was a limit cycle one step wide, 2.2 to 3.2 ps rms.
     - serious
     - Lock point at mid-span and a 2-bit LFSR dither delay spanning one step.
     - Partly built: the dither delay in the TDC (0.78, 1.00 and 0.84 steps at tt, ss_hot and ff_cold, tdc bench) and the LFSR in the logic. The jitter row and the planted case with the dither off are not built yet.
   * - R11
     - The loop-gain spread did not fit the bandwidth window (1.88 MHz).
     - serious
     - P from dithered readings after the band search, a fine-gain estimate in lock, alpha = 2^-4 and rho = 3 x 2^-13.
     - model bench (rows loop_bandwidth, loop_peaking) at every corner: the RTL locks from reset around the plant with the corner's measured DCO gain and TDC step, K is read from the logic after its own zero, P and fine-gain readings, and K_DCO is moved by 12 % either way (figures in the README's results). The logic bench prints the gain error of each lock.
   * - R12
     - The fine cell could not make the step: a 1.2 nH coil turned 125 aF into 190 kHz.
     - serious
     - A 0.5 nH coil, a unit of two minimum MOS capacitors in series and thermometer upper bits.
     - dco bench (rows dco_fmin, dco_fmax, band_overlap, fine_step) over every carry at every corner.
   * - R13
     - The closed-loop deck was too large for CI, 31 to 39 minutes a corner.
     - serious
     - Custom arbiters, about 40 stages, at most 1,700 devices, and the two-run scheme past 30 minutes.
     - loop bench prints the device count and the CPU time of each part. The whole deck holds 1,572 transistor instances with the TDC of 1,022. In the whole sign-off run on a clean clone its open-loop runs took 384 and 487 s of process CPU for 57 ns at tt and ss_hot, and 810 to 920 s for 90 ns, about 7 to 10 s a simulated ns on a loaded machine, so the two-run scheme stands.
   * - R14
     - The acquisition budget was optimistic (worst 740 cycles, fine code rails in 40 to 55 % of trials).
     - minor
     - Span of at least 275 ps, the rail rule of R7, and 800 cycles budgeted.
     - model bench: sixteen locks from reset a corner with the start phase, band residual and restart delay drawn (fixed seeds), row lock_time: worst 19.19, 19.27 and 19.19 us at tt, ss_hot and ff_cold with no band step, with the slow band retry stepping up to three more bands and acquisition pulling the phase in before the loop closes (notes logic-lock-time-ff-cold and logic-acquisition-pull), and four more locks a corner in the logic bench.

3. Review of the first loop
===========================

The first closed loop was reviewed by reading its netlists, benches, logic
and notes, and the findings that decided the next work were measured. No
limit was eased. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The coarse bank's cleared state loaded the tank. A cleared switch tied its capacitor to vdda through an on PMOS of a few tens of ohms, so the capacitor stayed across the tank as a lossy RC branch whose loss grew with the band code. At ss_hot the swing was 0.695, 0.558 and 0.483 V at bands 0, 41 and 63, and the whole deck stopped at band 41, where 4.0 GHz falls.
     - serious
     - A set bit lifts its switch nodes through a small PMOS in series with an rhigh resistor, 4.8 kohm for the MSB and twice that for each bit below, so a cleared capacitor floats. The bank was scaled to 0.75 of its capacitance and switch width to keep the band step inside the fine span.
     - dco bench (row dco_bank_loss_band63 and the tuning rows), schematic, command `signoff sim signoff/osarq.toml dco --corner C`: the pull-ups add 1.80, 1.32 and 2.34 % to the tank's loss at band 63 at tt, ss_hot and ff_cold (58.9 % at ss_hot in the first cut), and the swing at the start codes at the 4.0 GHz band is 0.998, 0.868 and 1.108 V.
   * - B2
     - The calibration could not start. At bias 7 and res 0, its planned start, the swing was 0.561, 0.327 and 0.692 V against targets of 0.720, 0.684 and 0.756 V, so a bias search there finds no code.
     - serious
     - The calibration starts at the strongest codes, bias 7 and res 1023, where the swing is above the target, and both steps search downward from them.
     - dco bench rows dco_res_target, dco_res_target_band0 and dco_res_target_band63 (on the present DCO the target at bias 7 lies between codes 166.1 and 414.5 at tt and ss_hot and between 150.5 and 279.1 at ff_cold, where band 63 misses the window's 154, so that row is pending; dco bench, schematic, F5) and dco_start_gain (the DCO starts at the start codes). The sequencer resets to bias 7 and res 1023 and both steps search down from there (logic bench, every lock case).
   * - B3
     - TDC bubbles paired codes at ss_hot. 17 of 29 readings had bubbles, which paired codes across the lock point into bins of about 21 ps, so the dither of three quarters of a step no longer broke the limit cycle of R10. The bench's 20 ps input steps and global fit could not show it.
     - serious
     - Each step resistor sits at the input of its slow inverter (0.73 um), every arbiter is the same NAND type on rising edges, odd stages reach theirs through a pair of equal tap inverters, the inputs are gated by sel, and the matched delay and dither loads were retuned.
     - tdc bench, rows tdc_lock_bin and tdc_lock_bubbles (schematic): a 2 ps sweep across the lock point gave widest bins of 12 ps and no bubble at every corner, and no bubble in 52 readings. The dither spans 0.78, 1.00 and 0.84 steps at tt, ss_hot and ff_cold.
   * - B4
     - The model's loop gain was one by construction. Its plant came from the same P and fine gain that form K, so the bandwidth printed 1.480 MHz at every corner whatever the blocks did, and R11's case could not show.
     - serious
     - The plant comes from the block benches (the TDC step at the lock point and the DCO gain at the 4.0 GHz band), K is formed as the logic forms it, and K_DCO is swept by 12 % either way.
     - model bench: the plant takes the DCO gain and band step at the 4.0 GHz band and the TDC step from the bench's own readings, K is read from the RTL after it has locked around that plant, and K_DCO is swept by 12 % either way. The bandwidth now follows the logic's own readings (gain error of each lock printed).
   * - B5
     - The amplitude error stack was about 5 % at 3 sigma. Detector followers of 1 um2 (about 3.9 mV each) and the comparator give about 5 % before the systematic trip error, and five mismatch samples pass such a design about 19 times in 20.
     - serious
     - Followers of 4 um2 with 600 fF coupling and about 6 kohm gate bias. An auto-zero is not built.
     - make amplitude-mc (30 seeds of the detector and of the comparator trip at tt and ss_hot, schematic, outside CI): random part 3.14 % at tt and 3.93 % at ss_hot at 3 sigma, the detector's part 2.55 and 2.96 %, systematic trip error +0.29, -0.46 and +0.67 % at tt, ss_hot and ff_cold, and no seed over 5 %. With the budget's DAC-step and fine-range terms ss_hot reaches 5.4 %, so the stack is not yet well inside the limit. The calibration bench (row swing_calibrated, 5 samples) measures it on transistors; its 30-seed run is not made yet.

4. Cases from a reading of the plan
===================================

Five cases were found by reading the plan and the specification, with no
simulation. Each was checked against the design as it stands, and the plan
now holds the fix of each. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A dead DCO was not detected. A CML divide-by-2 whose clock has stopped runs on its own as a two-stage ring, so CK0 and FB keep running when the tank has stopped, and a monitor on FB never sets dco_dead. A trial that stops the class-C core then leaves it stopped, every later trial reads below, and the calibration ends in cal_fail on a good part.
     - serious
     - dco_dead is taken at the tank from a second, low threshold of the peak detector and comparator. The FB monitor only switches CKR back to REF.
     - peakdet bench (make peakdet, schematic) at every corner: the low threshold trips at 326, 285 and 353 mV (45, 42 and 47 % of the target); a stopped tank with divider ripple reads 0 with 62, 41 and 77 mV to spare and a running tank at the target less 5 % reads 1 with 114, 105 and 122 mV. The logic reads it after each trial, and in the loop every check_interval cycles with the low threshold raised and no reset (D1); the deadcheck bench reads a running tank below the target less 5 % as 1 and a stopped tank as 0 at every corner on transistors (logic bench cases stop_at_trial_tt and stop_after_lock_tt: one restart, then lock). The div2_stopped bench shows the divider running on its own at tt and ff_cold.
   * - C2
     - The bias code was not searched again at the chosen band. With capacitors 10 % low the reset band runs near 4.2 GHz, where Rp is about 9 % higher, so a bias code found there with 3 % margin is about 6 % short at 4.0 GHz, and a resistor search alone ends at its rail with cal_fail.
     - serious
     - At the chosen band the bias search runs again from the start codes before the resistor search.
     - logic bench case low_capacitors: the reset band at 4.199 GHz, the bias search and SAR run again from the start codes at the chosen band, and calibration ends good (0.737 V against 0.720 V, no cal_fail).
   * - C3
     - The band search could not tell the nearer band. Over 64 cycles the TDC resolves about ±1.07 MHz against bands about 12 MHz apart, so with the last two bands 11.2 MHz slow and 1.3 MHz fast both readings saturate, and keeping the slow band locks 448 fine codes from mid-scale.
     - serious
     - After the last decision the slower band is tried again with the fine code raised by half a band, and the faster band is kept if the DCO is still slow.
     - logic bench case nearer_band (last bands 11.2 MHz slow and 1.3 MHz fast): band 41 is kept, 27 codes from mid-scale.
   * - C4
     - The TDC could saturate on the period reading. The matched delay puts the zero at mid-span and FBR2 arrives one DCO period (250 ps) after FBR, so a span of 320 ps with the zero at 160 ps needs 410 ps, and P would read 20 steps for 31.
     - serious
     - Both readings of the period stay at least 3 steps from either end of the word at every corner.
     - Held in the first cut, and now a row: tdc bench, row tdc_period_margin. Both period readings lie at least 5 steps from either end of the word at every corner (7, 5 and 5 steps at tt, ss_hot and ff_cold, P of 23, 23 and 28 steps, schematic).
   * - C5
     - CKR periods are shorter before lock. CKR is REF sampled on CK270, so with the DCO at 3.99 GHz one CKR period in about sixteen is 7.52 ns, and logic timed at 8 ns can miss setup by 0.4 ns at the slow corner.
     - serious
     - CKR is timed at its shortest retimed period, 7.4 ns with jitter, with the 5 % derate on top.
     - scripts/logic_sta.sh times CKR at 7.4 ns with a 5 % late derate at the slow library: the word path, pipelined one more CKR cycle (note logic-word-path-timing), has +0.95 ns of slack and the register paths +0.02 ns. The OpenROAD flow (rows flow_setup and flow_hold) is not built yet.

5. Review of the DCO repair and the logic
=========================================

The design after the DCO repair and the logic was reviewed by reading its
netlists, logic, model, plant, benches and logs, and the faults were measured
in short runs of the project's own cells and in the waveforms of a sign-off
run. No limit was eased. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The running dead-tank check knocked the locked DCO. It raised pd_rst for 4 cycles, vpk fell to 0 V and the detector followers loaded the tank, so the DCO ran 1.21 MHz slow for 32 ns and 0.41 MHz slow while vpk recharged, a 10.1 ps phase hit every 266 cycles.
     - serious
     - The check in lock raises only pd_low and never resets the detector. A stopped tank's vpk falls below the low threshold through the detector's bleed, and the comparator is read low_wait cycles later (11, at least 63.5 ns). No check falls inside the fine-gain estimate. The plant's frequency step during a check is a parameter (check_step_hz, 0).
     - deadcheck bench (rows deadcheck_phase_hit, deadcheck_running_read and deadcheck_stopped_read, schematic, DCO with coil, divider core, detector and comparator, control lines driven as the logic drives them, codes from its own survey, walk and sweep, every copy from the start codes): phase hit 0.0072, 0.0066 and 0.0341 ps at tt, ss_hot and ff_cold against 1 ps (runs of c1c353b, one corner each), with the check held for low_wait + 1 cycles, a running tank at 0.95 to 0.96 of the target less 5 % reads 1 with +99.7, +89.8 and +106.1 mV on the decisions latched after vref settled, on a swing moving by under 0.012 % a ns, and a stopped tank reads 0 within 24, 32 and 24 ns. The model bench's locks run 320 cycles past the lock flag across a check with no lost lock at every corner, and logic bench cases stop_after_lock_tt and stop_after_lock_ss_hot still end with dco_dead.
   * - D2
     - Calibration read the peak detector before it settled. The reads came 8, 16 and 24 ns after pd_rst fell while vpk settled in 21 to 37 ns, so the SAR ended about 5.8 % high at ss_hot with no mismatch. The plant's vpk rose in 6 ns.
     - serious
     - The trial's waits put pd_rst's fall 55.5 ns after a code change (reset_cycles 7) and the first read 47.5 ns after it (amp_wait 9), counting the comparator's and synchroniser's latency. The plant's detector settling and comparator latency come from the peakdet bench (scripts/plant_table.py).
     - peakdet bench (schematic): vpk - vref within 1 mV of its settled value 18.2, 28.1 and 12.6 ns after pd_rst falls at tt, ss_hot and ff_cold, first valid read 24, 32 and 16 ns, comparator latency 1.40, 1.91 and 1.11 ns. The first read at 47.5 ns leaves 48 % to spare at ss_hot. The logic bench and the model bench run with those reads. The calibration bench measures the result on transistors (row swing_calibrated): its nominal runs ended 1.10, 0.37 and 1.40 % above the target at tt, ss_hot and ff_cold (commit 78fe0b4), against 4.92 % at tt with the earlier reads. In the first mismatch sample (ss_hot, sample 2, clone of 5a7e6fa) the trial after a restart kick read the falling swing high and the calibration ended 12.9 % below the target (note calibration-kick-decay-read).
   * - D3
     - Calibration step 1 always walked the bias code to 0, because bias 0 at res 1023 still swung 0.749 V against 0.684 V at ss_hot, so 8 trials twice a lock were spent reaching it (4 since step 1 became a binary search, which ends at bias 0 in the start trial and three more) and the margin rows were measured at bias 7 while the DCO runs at bias 0.
     - serious
     - Fixed in the fifth redesign (note dco-bias-step-redesign, section 7). Step 1 searches the gate bias at res 840 (amp_cal parameter RES_STEP1), where the tank is current limited. The gate-bias node vbn is a pull-up into a bypassed diode with a thermometer of seven pull-down segments, both gates see 2.9 kohm of bias load, and the resistor DAC is 1.4 times as strong. In scratch runs step 1 ended at bias 2 to 4 and step 2 at 640 to 785, with every trial above 0.6 of the target, at the 4.0 GHz band (tt, ss_hot) and band 0 at ss_hot. Still open: the current at the calibrated codes is 5.2 to 6.8 mA against about 4.2 mA before (pending dco_bias_step), and the end bands are not run by a bench.
     - dco bench (sign-off run, schematic): both calibration steps at the 4.0 GHz band in its own run, printing the step-1 stop and trials, the step-2 code, the least trial swing against the target, the settling of every code step, the current and imbalance at the calibrated codes. The model bench measures the same two lines in its own run and its plant searches them. The calibration bench's recorded runs were made on the earlier DCO and are not repeated on this one.
   * - D4
     - The DCO's swing settled for about 250 ns after a code change (a time constant of 35 to 40 ns, set by the gate-bias node vbn and the 5 kohm gate resistors), while the dco bench, the loop bench's search and a calibration trial read it within 10 to 48 ns.
     - serious
     - Fixed in the fifth redesign: the stiff vbn node and 2.9 kohm gate resistors settle every code step that the searches make within 0.5 % in under about 45 ns on the cycle rms, inside the 55.5 ns before pd_rst falls. Codes far below the target near the edge of oscillation (bias 1 and 0 at tt) still fall after 60 ns; they read below the target either way, and the dco bench counts them.
     - dco bench: cal_code_settle_ns (longest settling over the codes of both searches), cal_unsettled_codes and the largest swing of an unsettled code against the target, and settle_ns after the step from the start codes to the calibrated codes, with its slope printed first.
   * - D5
     - The quadrature row read single-ended rising edges, where a lane's samplers switch at the zero crossings of I = ph0 - ph180 and Q = ph90 - ph270 on both edges: 4.34 ps there against 2.71 ps as read at ss_hot.
     - serious
     - The spacing is taken at the zero crossings of every lane's two pairs, both edges, the worst lane and seed counting.
     - quadrature bench (row quadrature_spacing, 8 seeds, schematic): worst 2.92, 4.34 and 2.69 ps at tt, ss_hot and ff_cold, so ss_hot is not met and the row is pending until the divider and lane drivers are sized for mismatch. tests/test_quadrature_post.py: a skew on one pair reads in the right spacing with its sign, a swapped pair reads 250 ps, the worst lane is taken in either order, and a missing or garbled file fails.

6. Review of the calibration on transistors
===========================================

The design after the repairs of section 5 was reviewed by reading the logic,
the calibration, deadcheck and power benches, their datasheets and notes and
the four DCO redesigns that were not adopted, with one logic bench run of a
tank stopped inside a trial at ss_hot and a count of the flip-flops. No limit
was eased. The findings are listed below, with a clean-clone sign-off run
on a machine about half as fast that timed out (row Run time).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A trial that stops the tank at ss_hot also stops CK0 and FB, fb_monitor drops fb_running, and the sequencer counts a stopped FB during calibration as a dead DCO and restarts, so after restart_limit restarts the IP holds the start codes with cal_fail set.
     - serious
     - The sequencer's part is repaired: in the calibration states a stopped FB no longer counts as a dead DCO, and amp_cal's dead read, restart kick and dead kept code handle it (note logic-search-fb-stop). Still open: no trial code may stop the tank (E2).
     - Logic bench case stop_at_trial_ss_hot (plant at ss_hot, FB stopping with the tank, tank stopped at the resistor search's first trial, bias 0 and res 512): lock with no restart and no dco_dead. The sequencer before the repair failed it (dco_dead at cycle 196, one restart). The calibration bench still runs amp_cal without the sequencer and fb_monitor (E3).
   * - E2
     - The resistor search visits codes where the tank stops (ss_hot, res 512) or runs under the low threshold (ff_cold, res 256), and the trial after a restart kick reads a swing still falling. Mismatch sample 2 at ss_hot ended 12.9 % under the target.
     - serious
     - In part. With the fifth DCO redesign every code that the searches tried in the scratch and dco bench runs kept the tank at 0.6 of the target or more, and each code step settles before pd_rst falls (D3, D4). No mismatch sample has been run on it.
     - dco bench figures cal_least_trial_v and cal_least_trial_ratio at the 4.0 GHz band. Note calibration-kick-decay-read and the pending row swing_calibrated hold the earlier sample.
   * - E3
     - The calibration bench runs amp_cal alone on a clean 8 ns CKR at a band from a committed table, two to four bands from the band that the logic finds, so it hides E1.
     - serious
     - Open. Samples under the whole sequence from reset at the band that the logic finds.
     - Not covered yet.
   * - E4
     - The logic holds 2,359 flip-flops and draws 18.2 mW against its 4 mW share, most of it at each CKR edge.
     - serious against the budget
     - Open. One multiply-add a cycle in the loop filter and clock gating in lock.
     - Not covered yet. The loop bench prints the logic's power from its mapped netlist at tt (power_logic_mw, 18.27 mW in its run at commit 78f12c5).
   * - E5
     - The fourth DCO redesign loads the tank through its 0.8 kohm NMOS gate resistor and 2.9 kohm PMOS gate path, unequally on the two sides.
     - serious against the budget
     - The adopted fifth redesign takes both gates' bias through 2.9 kohm (NMOS gate from vbn, PMOS gate to vss), alike on the two sides and lighter than the earlier 5 kohm from vbn plus 5 kohm from outp to gp. The current at the calibrated codes stays above the earlier design's (pending dco_bias_step).
     - Note dco-bias-step-redesign, section 7; dco bench figures cal_idd_ma and cal_imbalance_pct.
   * - E6
     - Committed tables from earlier runs feed three rows: osarq/plant_corners.json (model bench), osarq/power_presets.json (power bench) and benches/calibration_bands.json (calibration bench).
     - serious
     - In part. Each bench measures what its figure needs in its own run. The power row now reads loop.power_mw, so the power is taken from the loop bench's transistor run and the power bench is gone. The model bench's detector settling, comparator latency and TDC zero and span, and the calibration bench's band, still come from tables.
     - In part. The model bench measures in its own run the DCO gain, the band step, the band and fine code of 4.0 GHz, the TDC step, and the swing against both searches' codes (step 1 at res 840 and the resistor sweep at the kept bias), the settling of each code, the start-up time and the frequency shift of the calibrated codes; osarq/plant_corners.json stays as the logic bench's fixture, made by scripts/plant_table.py from model bench runs, and still gives the model bench the detector settling, the comparator latency and the TDC zero and span. The dco bench measures its calibrated codes in its own run, so osarq/calibrated_codes.json is gone. The power row reads loop.power_mw from the loop bench's transistor run at tt, with the codes that run found, so osarq/power_presets.json and the power bench are gone. The deadcheck bench finds its own codes (F3). The calibration bench still reads its band from benches/calibration_bands.json.
   * - Run time
     - A clean-clone sign-off run took 114 minutes and 631 CPU-minutes on a machine about half as fast and failed on three time-outs (loop at tt, dco and power).
     - serious
     - The sign-off gives signoff three cores fewer than the machine has, so no more ngspice processes run than cores. .ci/run prints every bench run's CPU and wall time (scripts/bench_cost.py). The benches' cost is cut as doc/datasheet/loop.md section 6 lists.
     - doc/datasheet/loop.md section 6 and the table that .ci/run prints after the verdict.

7. Review of the fifth DCO redesign and the benches around it
=============================================================

The design with the fifth bias redesign adopted was reviewed by logging
every plant reading of the logic bench's case lock_ss_hot, by one copy of
the dco bench's calibrated-codes deck at tt with two reference detectors
beside the tank's own, and by reading the waveforms of a clean-clone
sign-off run with the benches' own functions and an independent lane
reading. No limit was eased. The findings are listed below. Where a fix is
not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At the calibrated codes the two DCO outputs swing unequally (cal_imbalance_pct 16.0, 16.6 and 20.1 at tt, ss_hot and ff_cold). The peak detector takes the larger of two followers into one hold and its replica was set for two equal peaks, so a 0.715 V differential crest read like a balanced 0.688 V sine and calibration ends about 3 % high with no mismatch.
     - serious
     - Open, not built yet: a detector whose reading does not depend on how the swing splits between the sides, or the imbalance brought back to a few %, with a peakdet case at a 20 % split.
     - Not covered yet. The dco bench prints cal_imbalance_pct at the calibrated codes; no bench compares the detector's reading with the tank's crest.
   * - F2
     - The TDC dither was two bits of an LFSR whose consecutive values share a bit, so its zeros came in runs. In lock_ss_hot the sel-3 readings held 31 zeros in 68 and the sel-2 readings 10, so P read 2.68 % low and the fine gain 5.65 % low (logic_bench missed), and K in the product could be off by about 3 to 7 % with the LFSR's phase at READ.
     - serious
     - The logic dithers on a 2-bit count, bit-reversed (0, 2, 1, 3), during READ and GAIN, and keeps the LFSR for tracking, so any four cycles hold each value once. Every averaging window holds whole turns of the count: read_shift below 2 acts as 2 and a gain_window that is not a multiple of 4 is rejected. K = G / P already cancels P, so its form is unchanged. The loop bench's open-loop TDC readings use the count too.
     - logic bench (row logic_bench, model and RTL): case estimate_phases runs the estimate from eight start phases at tt and ss_hot (read_skip 4 to 7, every count phase seen) with G within -1.30 to +1.93 % and K within -0.69 to +0.76 %, and on the earlier RTL every ss_hot trial failed (G -5.39 to -5.94 %); lock_ss_hot reads P -1.19, G -1.30 and K -0.11 % (commit 8e51fd4). The model bench prints the least, greatest and rms loop gain error of each set of locks: -0.30 to +0.75 %, rms 0.36 % at ss_hot against -2.89 to +2.61 %, rms 1.71 % on the earlier RTL (commit 3281b82). The planted fault band_search_keeps_slower fails the logic bench again (3 cases). Note logic-gain-error-ss-hot.
   * - F3
     - At ss_hot the deadcheck bench counted a read latched at 18.08 ns, before vref had settled, and copy c started from rest at its weak codes with its swing still rising at the stop, so running_read read 0. tt and ff_cold passed only because their first edge fell just outside the window.
     - serious for the bench
     - Reads are picked by CKR edge and counted only from the first decision latched after vref has settled within 5 mV, and a run with no such read fails. Every copy starts at the start codes with the kick and steps to its working codes at 10 ns, as the logic does. The swing's slope is printed and bounded at 0.02 % a ns over copy c's reads and at copy a's check, and a read above it fails. The codes come from the bench's own survey, bias walk and resistor sweep through the plant's copies of the two searches; each search code is taken at the crest that an exponential fit of its cycle crests approaches, because a read 40 ns after a step still sits 5 to 10 % above a weak code's settled swing, and the read, the fit and the correction are printed. The bench no longer reads osarq/plant_corners.json. It costs 716 to 793 s of CPU a corner against about 330 s before.
     - deadcheck bench at tt, ss_hot and ff_cold (commit c1c353b, schematic): running_read 1 with +99.7, +89.8 and +106.1 mV of margin, read 8 ns after vref settled, stopped_read 0, phase hit 0.0072, 0.0066 and 0.0341 ps. tests/test_deadcheck.py: the settled edge, the counted reads, the slope bound and the search, each with a known answer, both orders and a garbled input. Note deadcheck-early-read.
   * - F4
     - The model bench reads step 1's trials 42 ns after each code change and the loop bench 32 to 48 ns after, while the swing is still falling. At tt they keep bias 1 (res 839 and 911), where the dco bench and the logic's reads keep bias 2, res 623, and the dco bench leaves 7 to 9 of its 15 search codes unsettled at their read.
     - serious
     - Open, not built yet: each search read at the logic's own times, a decision on an unsettled code failing the bench, and the plant given the measured swing response and the detector's hold.
     - Not covered yet. The dco bench prints cal_unsettled_codes and cal_code_settle_ns; the model bench prints the settling of each code of its swing run.
   * - F5
     - At ff_cold, band 63, the resistor sweep ended at res 154 with 0.775 V against the 0.756 V target, and the code search returned the lowest code swept, so dco_res_target_band63 printed 154, exactly its limit, and passed.
     - serious for honesty
     - Every resistor sweep of the dco bench reaches res 1023 and 128, past both ends of the 154 to 869 window. A target beyond a sweep reads on the line through the two end codes on that side, and fails the bench where that segment does not rise. A resistor trial outside the swept codes, and a band estimate outside 0 to 63, fail. The margin rows are printed at the bias that step 1 keeps as well as at bias 7. The row now reads 150.5 at ff_cold and is pending; the DCO is not yet changed for it.
     - dco bench rows dco_res_target, dco_res_target_band0 and dco_res_target_band63 and figures res_target_kept, res_target_kept_band0 and res_target_kept_band63 with their bias (runs at commits 6b8ad94, 84e18b3 and f627539, schematic). tests/test_dco_amplitude.py test_code_at_beyond_the_sweep_reads_past_its_end, which reads 154.0 for 124.44 on the earlier code_at, and tests/test_dco_bench.py test_sweeps_reach_past_the_window_at_both_ends. Note dco-res-target-band63-ff-cold.
   * - F6
     - The quadrature bench drives the divider with two ideal sines through 70 ohm and loads every phase alike (0.11 ps nominal at ss_hot), while the closed-loop transistor runs read at the lanes' crossings show a mean spacing alternating by 1.41, 1.98 and 1.74 ps at tt, ss_hot and ff_cold with no mismatch. CK0 drives the TSPC divider and the retimer, the other phases inverter stand-ins, and the DCO's outputs are unequal (F1).
     - serious
     - Open, not built yet: the quadrature bench driven and loaded as the whole deck does, agreeing with the closed-loop run's nominal spacings within 0.3 ps, and the skew's cause found and balanced before the divider is resized for mismatch.
     - Not covered yet. The row quadrature_spacing is pending at ss_hot.
   * - F7
     - At the tt calibrated codes the NMOS gate sits above about 0.4 V for about 210 degrees of each cycle, and the tank's fundamental current (about 5.4 mA) is about 1.05 times the core's DC current, against 1.6 to 2 for class C. The current rose from 4.2 to 5.4 mA with the redesign.
     - minor for the rows, serious for the technique
     - Open, not built yet: the dco bench prints the conduction angle and the ratio of fundamental to DC current at the calibrated codes, and step 1 keeps a bias where the core conducts for well under half a cycle.
     - Not covered yet. The dco bench prints cal_idd_ma at the calibrated codes (pending dco_bias_step).

8. Review of lock from reset at the slow and fast corners
=========================================================

The locks from reset were run with the plant converting as the transistor
TDC does, its timing taken from the model bench's own transistor run. The
finding is listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A REF edge inside the line flops' reset made the sign read FB early, so slow band trials read fast (ss_hot cal_fail).
     - serious
     - Sign from a separate tri-state PFD, and the band_skip window in the band search.
     - Rows tdc_slip_wrong_side and lock_time, logic case band_far.

9. Corner crossings of the TDC
==============================

The TDC was run at the slow-and-cold crossing from a supply ramp (TDC
datasheet, section 5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ss, 1.14 V, -40 C, wcs the step is 16.27 ps against 12, the lock bin 18 ps against 16.
     - serious
     - Open, not built yet: a step tracking the inverter delay, or more stages.
     - Pending row crossing_tdc.
