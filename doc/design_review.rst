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
     - Not built yet. The calibration bench (row swing_calibrated) will run at the corner's 4.0 GHz band once the sequencer and calibration logic exist.
   * - R2
     - The TDC word was read while the conversion still ran: CKR rises 0.2 to 0.87 ns after REF and a conversion takes 1.1 to 2.6 ns, so P read 7 to 16 % low.
     - serious
     - An output register loaded by a done strobe, and one cycle of loop latency.
     - tdc bench: the word is read through the register with the input swept from 0 to 275 ps and the read clock from 0 to 500 ps after REF (figure read_errors).
   * - R3
     - The CKR sampler sat at its setup limit in lock: kit flops need 0.50 to 0.56 ns of clock-to-Q and setup at ss_hot against a 0.50 ns period.
     - serious
     - REF is sampled on CK270 by TSPC flops, about 200 ps from either edge.
     - retimer bench (make retimer, schematic) with REF swept by 100 ps either side of lock. The least setup margin is 105 ps at tt, 33 ps at ss_hot and 151 ps at ff_cold, the least hold margin 193, 264 and 147 ps. In lock REF lands only about 133 ps before its CK270 edge at ss_hot, short of the 200 ps aim; the note retimer-ref-margin gives the cause.
   * - R4
     - I carried two converter loads and Q none, delaying I by 1.6 to 4.5 ps against a 3 ps limit.
     - serious
     - Four identical converters, one on each phase, all in the quadrature bench.
     - quadrature bench, row quadrature_spacing, 8 mismatch seeds at every corner, with the divider driven at the DCO's least calibrated swing (0.95 of 0.6 VDD) through the whole deck's wire loads.
   * - R5
     - The divider restart delay biased the band decision by 2 to 8 MHz.
     - minor
     - The decision uses the change in the TDC reading from the second cycle and keeps the PFD running; the last step keeps the nearer band.
     - Not built yet. The logic bench will sweep the offset in 0.5 MHz steps with the restart delay modelled once band search exists.
   * - R6
     - The logic clock stopped with the DCO: a comparator stuck high walks the bias code to 0, CKR stops and cal_fail is never set.
     - serious
     - A REF-clocked monitor returns CKR to REF when FB stops. A dead DCO is taken at the tank (C1), because the divider can keep FB running.
     - Partly built: the retimer's glitch-free CKR switch and its bench (make retimer). The monitor and the logic bench cases with a stuck comparator and a dead DCO are not built yet.
   * - R7
     - Acquisition started with the TDC saturated and railed the fine code (599 codes written).
     - serious
     - Restart before acquisition, error clamped at half a period, rail counted only on the integrator after 16 cycles out of saturation.
     - Partly built: the clamp is in the loop filter and its Icarus bench. The model and logic sweep of start phase and band offset is not built yet.
   * - R8
     - The restart crossed from CKR to CK0 unsynchronised, so the first FB edge could land anywhere within 4 ns.
     - serious
     - The restart is resynchronised on CK0 inside the divider.
     - tspc_restart bench (make tspc-restart, schematic): 100 restarts across one CK0 period in 5 ps steps at every corner. The first FB edge lands on one of two adjacent CK0 edges (spread 495 ps), the synchroniser's own uncertainty, never a cycle further.
   * - R9
     - The lock rows passed an unsettled loop: a 5 ps step slows the tank by 5.3 MHz and a peak-to-peak figure passed a railed loop.
     - serious
     - The lock figure is the deviation of the REF-to-FB edge time over the last 32 cycles from its value before the 100 ps shift; the DCO bench and the loop deck share the 5 ps step.
     - loop bench (rows lock_typical, lock_corners) with the deviation defined as in the fix: 8.83, 6.46 and 7.79 ps at tt, ss_hot and ff_cold (`signoff sim signoff/osarq.toml loop --corner C`, settling run beside a transistor run started in lock), its measurement tests, and the dco_step bench (make dco-step, schematic, tt, first fine array): 3.9507 GHz at a 5 ps step against 3.9546, 3.9552 and 3.9548 GHz at 2, 1 and 0.5 ps. The loop bench finds its presets in its own deck at the same 5 ps step. The planted loop that never corrects is not built yet.
   * - R10
     - The TDC error was a limit cycle one step wide, 2.2 to 3.2 ps rms.
     - serious
     - Lock point at mid-span and a 2-bit LFSR dither delay spanning one step.
     - Partly built: the dither delay in the TDC (0.78, 1.00 and 0.84 steps at tt, ss_hot and ff_cold, tdc bench) and the LFSR in the logic. The jitter row and the planted case with the dither off are not built yet.
   * - R11
     - The loop-gain spread did not fit the bandwidth window (1.88 MHz).
     - serious
     - P from dithered readings after the band search, a fine-gain estimate in lock, alpha = 2^-4 and rho = 3 x 2^-13.
     - model bench (rows loop_bandwidth, loop_peaking) with the gain and P measured at each corner. The fine-gain estimate in lock is not built yet.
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
     - Not built yet. A model Monte Carlo of start phase and band residual at every corner will cover it with the lock_time row.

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
     - dco bench rows dco_res_target, dco_res_target_band0 and dco_res_target_band63 (the target is reached between codes 166 and 819 at every corner and end band, bias 7) and dco_start_gain (the DCO starts at the start codes). The loop bench's two searches start there. The logic bench is not built yet.
   * - B3
     - TDC bubbles paired codes at ss_hot. 17 of 29 readings had bubbles, which paired codes across the lock point into bins of about 21 ps, so the dither of three quarters of a step no longer broke the limit cycle of R10. The bench's 20 ps input steps and global fit could not show it.
     - serious
     - Each step resistor sits at the input of its slow inverter (0.73 um), every arbiter is the same NAND type on rising edges, odd stages reach theirs through a pair of equal tap inverters, the inputs are gated by sel, and the matched delay and dither loads were retuned.
     - tdc bench, rows tdc_lock_bin and tdc_lock_bubbles (schematic): a 2 ps sweep across the lock point gave widest bins of 12 ps and no bubble at every corner, and no bubble in 52 readings. The dither spans 0.78, 1.00 and 0.84 steps at tt, ss_hot and ff_cold.
   * - B4
     - The model's loop gain was one by construction. Its plant came from the same P and fine gain that form K, so the bandwidth printed 1.480 MHz at every corner whatever the blocks did, and R11's case could not show.
     - serious
     - The plant comes from the block benches (the TDC step at the lock point and the DCO gain at the 4.0 GHz band), K is formed as the logic forms it, and K_DCO is swept by 12 % either way.
     - Not built yet. The model bench still forms its plant and K from the same readings. The rows loop_bandwidth and loop_peaking will cover it once the model takes its plant from the blocks.
   * - B5
     - The amplitude error stack was about 5 % at 3 sigma. Detector followers of 1 um2 (about 3.9 mV each) and the comparator give about 5 % before the systematic trip error, and five mismatch samples pass such a design about 19 times in 20.
     - serious
     - Larger followers or an auto-zero, and 30 seeds once outside CI.
     - Not built yet. The calibration bench (row swing_calibrated) will cover it with the 30-seed run recorded outside CI.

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
     - Partly built. The div2_stopped bench (make div2-stopped, schematic) shows the divider with its clock held at the DCO's output level running on its own at 4.10 GHz with 0.177 V on I at tt and 4.38 GHz with 0.201 V at ff_cold, and stopping at ss_hot. The low threshold and the logic's restart are not built yet (pending item dead_dco_detect).
   * - C2
     - The bias code was not searched again at the chosen band. With capacitors 10 % low the reset band runs near 4.2 GHz, where Rp is about 9 % higher, so a bias code found there with 3 % margin is about 6 % short at 4.0 GHz, and a resistor search alone ends at its rail with cal_fail.
     - serious
     - At the chosen band the bias search runs again from the start codes before the resistor search.
     - Not built yet. The rule is in the description of the pending item amp_cal, and the logic bench will start one calibration case at the reset band.
   * - C3
     - The band search could not tell the nearer band. Over 64 cycles the TDC resolves about ±1.07 MHz against bands about 12 MHz apart, so with the last two bands 11.2 MHz slow and 1.3 MHz fast both readings saturate, and keeping the slow band locks 448 fine codes from mid-scale.
     - serious
     - After the last decision the slower band is tried again with the fine code raised by half a band, and the faster band is kept if the DCO is still slow.
     - Not built yet. The rule is in the description of the pending item band_search, and the logic bench's sweep of band positions will cover it.
   * - C4
     - The TDC could saturate on the period reading. The matched delay puts the zero at mid-span and FBR2 arrives one DCO period (250 ps) after FBR, so a span of 320 ps with the zero at 160 ps needs 410 ps, and P would read 20 steps for 31.
     - serious
     - Both readings of the period stay at least 3 steps from either end of the word at every corner.
     - Held in the first cut, and now a row: tdc bench, row tdc_period_margin. Both period readings lie at least 5 steps from either end of the word at every corner (7, 5 and 5 steps at tt, ss_hot and ff_cold, P of 23, 23 and 28 steps, schematic).
   * - C5
     - CKR periods are shorter before lock. CKR is REF sampled on CK270, so with the DCO at 3.99 GHz one CKR period in about sixteen is 7.52 ns, and logic timed at 8 ns can miss setup by 0.4 ns at the slow corner.
     - serious
     - CKR is timed at its shortest retimed period, 7.4 ns with jitter, with the 5 % derate on top.
     - Partly built. scripts/logic_sta.sh times CKR at 7.4 ns with a 5 % late derate (word path slack -6.47 ns, register-to-register -1.29 ns at the slow library, so timing is not closed). The OpenROAD flow (rows flow_setup and flow_hold) is not built yet, and its pending rows carry the constraint.
