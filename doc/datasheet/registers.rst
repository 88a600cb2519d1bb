=======================
Osarq logic registers
=======================

1. Register port
================

The logic holds sixty-four 16-bit addresses. A register is written at the
rising CKR edge on which reg_we is high, and reg_rdata shows the register at
reg_addr without a clock. Unused addresses read as zero and ignore writes, and
the unused bits of a register read as zero.

The zero and period registers hold TDC steps with four fractional bits (20.0
steps is 320), as do the lock and loss windows and the error register.
Writing the zero, the period or the gain, from the port or from the
sequencer, starts the divider that forms the loop gain K = G / P and the
products of K with the zero and with the clamp. These end within 40 CKR cycles,
and the previous set stays in use until then.

2. Modes
========

The manual bit of the control register selects who drives the DCO codes and
the analog controls. With manual = 1 every code and control line comes from
the registers, and the sequencer is held in its idle state. With manual = 0
(the reset value) the sequencer drives them, and the code and control
registers are ignored but stay readable and writable. The codes applied in
either mode can be read back (addresses 0x0C and 0x13 to 0x15).

In reset and during the start-up wait the sequencer drives the same outputs
as the registers' reset values: coarse 32, fine 512, bias 7, res 1023, and
every control line low. The one exception is ckr_sel, which in auto mode
follows the FB monitor from reset (section 8). Clearing manual starts the
sequence from the start-up wait, and so does writing 1 to bit 15 of the
control register. Both clear the restart, loss-of-lock and band-step counts,
the failure cause, cal_fail and dco_dead.

3. Sequence
===========

After reset in auto mode the sequencer runs the phases below. The dither is on
in every phase after the start-up wait, and the codes are registered before
they reach the DCO. The dither comes from the 2-bit count during the zero and
period readings and the fine-gain estimate, and from the LFSR in every other
phase (section 6).

1. Start-up. The start codes (coarse 32, fine 512, bias 7, res 1023) are held
   for startup_wait cycles.
2. Calibration at the start band. The bias search finds the lowest bias
   code whose swing is above the target at res 840: a start trial at bias 7,
   then a binary search below it in three trials (bias 3, then 1 or 5, then
   the last bit). Every trial of this step runs at res 840, below the top
   code, because at res 1023 the tank is voltage limited at every bias code
   that keeps it running. The resistor SAR then sets res from the MSB at
   that bias, keeping a bit while the swing is still below the target
   (section 4).
3. Band search at the calibrated codes (section 5), six decisions.
4. Calibration again at the lower band of the last pair, both steps from the
   start codes, then the retries that choose the band (section 5).
5. Zero and period. 2^read_shift readings each at tdc_sel 1, 2 and 3 give
   the zero and the period, which are written to their registers.
6. Acquisition. Once the new K is ready the divider restarts with the pull
   codes of the band search (section 5) and the loop open. When the phase
   reaches the lock point the codes return to the chosen band and fine 512,
   and the loop closes.
7. Fine gain. After settle_cycles cycles with the error magnitude under
   lock_window the loop opens, the fine code steps up and down around its
   mean, and the resulting gain G is written to the gain register (section 6).
8. Lock. The locked output rises after lock_cycles consecutive cycles with
   the error magnitude under lock_window.

The phase lengths at the reset values are listed below, in CKR cycles from
the logic's release from reset to the lock flag. The band search and
acquisition depend on the start phase and on the band residual. The ranges
come from 16 locks at each corner of the plant's corner table
(`python3 scripts/phase_lengths.py C`, seed 1, at commit 3b5dace: RTL around
the plant model, whose swing lines come from the model bench's runs on the
redesigned DCO).

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Phase
     - CKR cycles
     - Composition
   * - Start-up
     - 30
     - startup_wait, counted from the first CKR edge after reset
   * - Calibration at the start band
     - 327 to 345
     - 4 bias trials (the start trial and three of the binary search) and 10 resistor trials, 20 cycles a trial after a vote above and 29 after a vote below
   * - Band search, with its retries
     - 283 to 663
     - 6 decisions and 1 to 4 retries, 142 cycles at most each
   * - Calibration at the bands of the search
     - 327 to 354
     - as at the start band, once or twice
   * - Zero and period
     - 207
     - 3 selects of read_skip 4 and 64 readings, 1 to scale
   * - Acquisition
     - 132 to 538
     - K division, pull, the loop's pull-in, settle_cycles
   * - Fine gain
     - 274
     - 16 to average, 2 × gain_half
   * - Lock
     - 66 to 93
     - lock_cycles, 2 of latency, more when the error leaves the window
   * - Total
     - 1696 to 2399
     - 13.6 to 19.2 µs at 125 MHz

4. Amplitude trials and dead DCO
================================

Every trial of the bias search and of the resistor SAR runs the steps below.

1. The trial's codes are applied and pd_rst is held high for reset_cycles
   cycles, while the DCO's swing settles.
2. pd_rst falls and the detector charges for amp_wait cycles.
3. comp is read amp_reads times. The swing is above the target when more than
   half of the reads are 1.
4. After a vote below, pd_low rises for amp_wait cycles and comp is read once
   more. A 0 there means the tank has stopped. A vote above skips this read,
   because vpk started the trial at 0 V and only a running tank can have
   taken it over the target.
5. One cycle to decide and set the next trial's codes.

The comparator decides at each rising CKR edge and the sequencer takes the
decision three edges later, through the two-flop synchroniser. A read at the
end of a wait of n cycles therefore sees the detector n − 3 cycles after the
change that started the wait. Before lock one CKR cycle in about sixteen is
7.5 ns. The worst-case timing of a trial at the reset values is given below.
The DCO and detector settling times are present values until the DCO and
peak detector benches measure them, and each wait leaves 20 % to spare over
the settling it covers.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Time
     - Needed
   * - pd_rst falls, after the code change
     - 55.5 ns
     - 48 ns, 1.2 × 40 ns, the DCO's swing settles
   * - First target read, after pd_rst falls
     - 47.5 ns
     - 44.4 ns, 1.2 × 37 ns, vpk − vref settles within 1 mV at ss_hot
   * - Low-threshold read of a trial, after pd_low rises
     - 47.5 ns
     - 32.4 ns, 1.2 × 27 ns, the low threshold settles at ss_hot

A trial inside a search whose low-threshold read finds no tank counts as
below, because a weak code can stop a class-C tank or leave it under the low
threshold. The next trial then holds the start codes (bias 7, res 1023) for
the first three cycles of its detector reset, which restarts the tank before
the trial's own codes are applied, since a tank stopped by a weak code need
not restart at a stronger one. A dead read in the start trial (bias 7, res
840), or at the last resistor trial, whose code the SAR keeps, is a dead DCO.

A stopped tank in the check while the loop runs is a dead DCO too. So is FB
stopping after it had run (the FB monitor's synchronised state falling), in
any phase after the start-up wait.
A dead DCO sets dco_dead, and the sequence restarts from the start-up wait
with the restart count incremented. When the count already equals
restart_limit, the sequencer instead stops with cal_fail (cause 3), so the
reset value 3 allows three restarts. dco_dead clears at the next low-threshold
reading that finds the tank running.

While the loop runs (acquisition, fine gain, lock wait and locked), a
low-threshold check runs every check_interval cycles. It raises pd_low alone,
waits low_wait cycles and reads comp once. It never raises pd_rst, because a
detector reset pulls vpk to 0 V, turns the detector's followers fully on and
loads the tank, which moved the locked DCO by about 10 ps at each check. The
wait lets a dead tank's vpk bleed below the low threshold (250 fF and 130 kΩ,
about 33 ns a time constant) and the low threshold settle, for which 60 ns
stands until the peak detector bench measures it. At the reset value the
read sees the detector at least 63.5 ns after pd_low rises. A check that
falls due during the fine-gain estimate, or once acquisition has settled and
the estimate is about to start, waits until the estimate ends, and the
estimate does not start while a check runs. The check is needed because FB
can keep running from the divider after the tank stops, and a loss of lock
then moves the sequencer back to acquisition before the FB monitor sees
anything.

5. Band search
==============

The band search is a binary search on the coarse code from the MSB. A divider
restart leaves FB 0.5 to 2 ns behind REF, beyond the late end of the TDC span,
and a band within a few megahertz of the target would need hundreds of cycles
to drift into the span from there. Each trial therefore first pulls the phase
into the span with faster codes and then measures the drift at its own codes.
Each decision runs the steps below.

1. The pull codes are applied, which are the trial band plus one (63 at most)
   with the fine code at 1023. band_settle cycles later div_restart is high
   for one cycle.
2. The readings are watched from the CKR edge that comes band_first − 1 edges
   after the one raising div_restart. The count register takes the conversion
   of a REF edge at the third CKR edge after it, so the reset value 6 starts
   with the second conversion after the restart.
3. The first reading inside the span (a word neither all zeros nor all ones)
   restores the trial codes. These are the trial band with the fine code at
   512, or at 512 + band_half in the retry.
4. The first reading is the count register band_first − 1 edges after the
   restoring edge, and the second reading is taken band_span cycles later.

The decision rules are listed below in order of precedence. A slow trial
keeps its bit.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Condition
     - Decision
   * - An early saturated word within band_skip cycles of the first watched reading, with the pull codes applied
     - fast
   * - An early saturated word after those cycles, with the pull codes still applied
     - slow
   * - A late saturated word band_span cycles after the first watched reading, with the pull codes still applied
     - slow
   * - The first saturated word after the restoring edge
     - slow if late, fast if early
   * - No saturated word after the restoring edge
     - slow if the second reading is higher than the first

A saturated word takes its side from the TDC's sign, which comes from a
tri-state PFD that keeps its side for any lag short of one reference period
less its reset (0.62 to 1.19 ns over the corners), however many edges the
vernier line misses while it converts (TDC datasheet, sections 1 and 6). The pull moves the phase earlier by at
least 32 ps a cycle at every corner below band 63 (one band step and the fine
range above the retry code), so a band at least as fast as the target reaches
the span within band_span cycles from a restart offset of up to 2.2 ns. A
pull that crosses the whole span between two readings moves the phase by more
than the span (at least 250 ps) a cycle, so from a restart offset of 2.2 ns it
reads early within nine conversions, inside the band_skip window. A slow
trial's phase drifts late until it is about one reference period late, where
the PFD slips a cycle and reads early. From a restart offset of 0.5 ns that
takes at least 6.3 ns of drift, and a pull that is slow by the most the search
can meet (the first trial with the target at band 63, about 0.5 ns a cycle)
needs 13 conversions for it, beyond the window. After the restore the first exit from the span
decides, because a phase that has left the span can come back from the other
end after a cycle slip of the PFD or a wrap of the period.

After six decisions the lower band of the last pair is reported as cal_band,
and the sequencer calibrates the amplitude there (section 3). That band is
then tried again at those codes with the fine code at 512 + band_half. If it
is still slow, the next band up is tried in the same way, up to three more
times, and the first band that is fast at 512 + band_half is chosen (the
last one tried plus one after the third slow retry). The codes of that
calibration are kept for the chosen band. The retries follow the calibration
because the codes found at the start band can shift a distant band by about
one band step, whereas the codes of one band move the next band by 0.4 MHz
at most. At ff_cold, 19 bands below the start band, the binary search
therefore ended one band slow for a 4.0 GHz point more than about 2.3 MHz
above the chosen band's mid-scale (note logic-lock-time-ff-cold), which a
single retry could not mend. These shifts are those of the plant model of
the logic bench, whose amplitude shift per corner comes from the loop bench's
presets (schematic). A search whose last pair would be 63 and 64 ends at
band 63 without a retry, and a retry never pulls beyond band 63.

The reset value of band_half is 187 codes, the middle of the half band step
over the corners (175 to 199 codes for steps of 8.67 to 8.94 MHz and fine
gains of 22.3 to 24.8 kHz, loop bench of the sign-off run of commit b8a86a8,
schematic). The retry threshold then lies within 0.3 MHz of
the midpoint between the two bands at every corner.

A trial lasts at most band_settle + 2 × (band_first + band_span) cycles,
142 at the reset values. A pull that times out or a phase that leaves the
span ends it earlier.

6. Zero, period and fine gain
=============================

The zero is the mean count at tdc_sel 1, and the period P is the mean count at
tdc_sel 2 less the mean count at tdc_sel 3, both in steps with four fractional
bits. read_skip cycles pass after each change of tdc_sel before the readings.
A saturated reading, P ≤ 0 or a zero above 63.94 steps fails the calibration
(cause 6).

The fine-gain estimate averages the fine code over 16 cycles with the loop
closed, which gives the centre code c. The loop then opens with the fine code
at c + gain_step for gain_half cycles and at c − gain_step for another
gain_half cycles, and closes again from c. In each half, sample n counts from
0 at the first CKR edge after the code change. The early window is samples
gain_guard to gain_guard + gain_window − 1 and the late window is the last
gain_window samples. The sum S is the count sum of the early window less the
late window in the raised half, plus the late window less the early window in
the lowered half. A residual offset of the centre code cancels between the
halves. The gain is

   G = gain_step × gain_window × D × P / (8 × S),  with D = gain_half − gain_window − gain_guard

in fine codes per DCO period, with P in its register's units. The sum is
readable at 0x19. The estimate is rejected, and the gain register kept, when
a window reading saturates, S ≤ 0, D ≤ 0, gain_window is not a multiple
of 4, c ± gain_step leaves the code range, P is above 1023 or G overflows 16
bits. Status bit 11 then rises, and the sequence goes on to the lock wait
with the K of the kept gain. Unless gain_skip is set, the estimate runs again
after the next acquisition, and a valid result clears the bit. The division
ends about 60 cycles after the loop closes, during the lock count, and the
new K follows 40 cycles later. With the reset values the phase moves by about
12 to 15 TDC steps in each half at the corners' fine gains and TDC steps. This keeps the readings clear of
saturation, and the windows sweep enough steps that quantization adds no
more than about 2 % to G.

The dither code (0 to 3) delays the TDC's start edge by up to about one step
at code 3. The LFSR, which serves the tracking loop, is a poor source for an
average, because its consecutive 2-bit values share a bit. Over 64 readings
one value can then come far more often than another, and the mean moves
with the LFSR's phase. The zero, period and fine-gain readings therefore
take a 2-bit count (0, 2, 1, 3 and again), which holds every value once in
any four cycles. Each average must span whole periods of the count, so
read_shift values below 2 act as 2, and the fine-gain estimate is rejected
when gain_window is not a multiple of 4. The centre average spans 16 cycles.

K = G / P does not depend on P, because the slope sum S is in TDC steps and
scales with P as G does. An error of P moves G but not the loop gain. In the
logic bench's case estimate_phases, eight locks from reset at each of tt and
ss_hot with the plant's start phase and the count's phase at the readings
moved, G stayed within -1.30 to +1.93 % of the plant's fine gain and K within
-0.69 to +0.76 % of its true value (`signoff sim signoff/osarq.toml logic
--corner tt -j 1`, commit 8e51fd4, RTL around the plant model).

7. Acquisition, lock and failure
================================

Acquisition starts once the new K is ready and band_first cycles have
passed, with the pull codes applied (the chosen band plus one, 63 at most,
and fine 1023). The divider then restarts, which leaves FB 0.5 to 2 ns late.
From band_first cycles after the restart, the first error that is not late
returns the codes to the chosen band and fine 512 and closes the loop, so the
loop starts near the lock point rather than recovering the whole lag through
its clamped error. A pull that has not reached the lock point band_first +
band_span cycles after the restart closes the loop anyway. The error stays
late until FB lags by a reference period less the PFD's reset (section 5),
far beyond the restart's 2 ns, and the pull codes only move the phase
earlier, so the pull ends at the lock point.

During acquisition a fine-code rail counts only on the integrator (rail_low or
rail_high), and normally only after rail_wait consecutive cycles without a
saturated word. This keeps the saturation that follows a divider restart from
stepping the band. A band that is off by more than the fine range keeps the
word saturated, so an integrator rail held for 16 × rail_wait consecutive
cycles (256 at the reset value) also counts, provided no word in that time is
saturated on the side opposite the rail. The coarse code then steps by one
toward the rail and acquisition restarts with its pull, at most step_limit times. Each
restart of acquisition restarts its time-out of acquire_limit cycles, which
also bounds the wait for lock.

Loss of lock is loss_cycles consecutive cycles with the error magnitude over loss_window.
locked then falls, the loss-of-lock count increments, and acquisition
restarts with its pull, or the band search when loss_band is set.

On a failure the sequencer holds the start codes with the loop open, sets
cal_fail and the failure cause, and waits for a restart or for manual mode.
Every register stays readable. The causes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Cause
     - Condition
   * - 1
     - The swing at bias 7, res 840 (the start trial) is below the target.
   * - 2
     - The resistor SAR ended at 0 or 1023.
   * - 3
     - A dead DCO with the restart count at restart_limit.
   * - 4
     - A counted rail with step_limit steps taken, or at band 0 or 63.
   * - 5
     - Acquisition or the wait for lock exceeded acquire_limit cycles.
   * - 6
     - A zero or period reading saturated, or P ≤ 0.

8. FB monitor
=============

The FB monitor runs on REF. A 3-bit Gray counter clocked by FB is sampled on
the REF falling edge through two flops, because in lock FB's edge sits on
REF's rising edge. At each REF rising edge the sample is compared with the
one four edges earlier. Equal samples mean FB has stopped, and ckr_sel falls
at once. After 16 consecutive REF edges with unequal samples ckr_sel rises.
Both changes are launched by the REF rising edge, as the CKR switch requires.
The state reaches the CKR domain through two flops (status bit 10). In manual
mode ckr_sel comes from the control register instead.

9. Ports
========

The ports added to osarq_logic are listed below. They follow the existing
ports in this order.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - ref
     - input
     - REF, the FB monitor's clock. The name is a SystemVerilog keyword, so
       the RTL declares it as the escaped identifier ``\ref``. VPI and cocotb
       see it as ref.
   * - fb
     - input
     - FB from the TSPC divider, before retiming.
   * - pd_low
     - output
     - 1 selects the peak detector's low threshold, 0 the swing target.
   * - cal_fail
     - output
     - The sequencer has stopped on a failure and holds the start codes.
   * - dco_dead
     - output
     - The last low-threshold reading found the tank stopped, or FB stopped.

10. Register map
================

10.1 Control
------------

The control register (0x00) holds the bits below. Bits 0 to 8, 10 and 13 act
only in manual mode.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 66

   * - Bits
     - Field
     - Reset
     - Function
   * - 0
     - loop_en
     - 0
     - Closes the loop. While it is low the fine code is the fine register and the integrator holds.
   * - 1
     - dither_en
     - 0
     - Runs the dither LFSR and count, one step a CKR cycle. While it is low the dither output is 0.
   * - 3:2
     - tdc_sel
     - 0
     - TDC start input: 0 REF, 1 FBR through the matched delay, 2 FBR through the bypass, 3 FBR2 through the bypass.
   * - 4
     - ckr_sel
     - 0
     - ckr_sel output to the retimer.
   * - 5
     - div_restart
     - 0
     - div_restart output to the TSPC divider.
   * - 6
     - pd_rst
     - 0
     - pd_rst output to the peak detector.
   * - 7
     - tdc_clr
     - 0
     - tdc_clr output to the TDC. The sequencer holds it low.
   * - 8
     - lock flag
     - 0
     - Drives the locked output.
   * - 9
     - manual
     - 0
     - 1 gives the codes and controls to the registers and holds the sequencer idle.
   * - 10
     - pd_low
     - 0
     - pd_low output to the peak detector.
   * - 11
     - loss_band
     - 0
     - Acts in auto mode. 1 restarts the band search on a loss of lock, 0 restarts acquisition.
   * - 12
     - gain_skip
     - 0
     - Acts in auto mode. 1 skips the fine-gain estimate and keeps the gain register.
   * - 13
     - dither_count
     - 0
     - 1 takes the dither from the 2-bit count, 0 from the LFSR. In auto mode the sequencer selects the count during the zero, period and fine-gain readings.
   * - 15
     - restart
     - 0
     - Writing 1 restarts the sequence from the start-up wait. Reads as 0.

10.2 Codes and loop
-------------------

The code and loop registers are listed below. The codes at 0x01 to 0x04 act in
manual mode. The zero, period and gain registers are also written by the
sequencer.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 10 62

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0x01
     - coarse
     - 5:0
     - 32
     - Coarse band code.
   * - 0x02
     - fine
     - 9:0
     - 512
     - Fine code with the loop open, and the integrator's start value.
   * - 0x03
     - bias
     - 2:0
     - 7
     - DCO bias code. The reset value is the strongest code.
   * - 0x04
     - res
     - 9:0
     - 1023
     - DCO source-resistor code. The reset value is the strongest code.
   * - 0x05
     - zero
     - 9:0
     - 320
     - TDC reading at zero phase error, in steps with four fractional bits.
   * - 0x06
     - period
     - 15:0
     - 500
     - DCO period P in TDC steps with four fractional bits, the reading at tdc_sel 2 less the reading at tdc_sel 3. The phase error is clamped at half of it, and never beyond 63.94 steps.
   * - 0x07
     - gain
     - 15:0
     - 5000
     - Fine gain G, the fine-code change that moves the phase by one DCO period in one reference cycle (f_ref / K_DCO).
   * - 0x08
     - alpha
     - 3:0
     - 4
     - Proportional gain alpha as a right shift (2^-4).
   * - 0x09
     - rho
     - 3:0
     - 3
     - Integral gain multiplier.
   * -
     -
     - 12:8
     - 13
     - Integral gain right shift. The integral gain rho is multiplier · 2^-shift (3 · 2^-13).

10.3 Status and results
-----------------------

The read-only registers are listed below. The status register (0x0A) holds
single bits, and the reset column gives each value after reset.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 10 60

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0x0A
     - status
     - 0
     - 0
     - Last TDC word all zeros.
   * -
     -
     - 1
     - 0
     - Last TDC word all ones.
   * -
     -
     - 2
     - 0
     - Gain divider busy.
   * -
     -
     - 3
     - 0
     - Integrator held at the low rail (code 0) in the last cycle.
   * -
     -
     - 4
     - 0
     - Integrator held at the high rail (code 1023) in the last cycle.
   * -
     -
     - 5
     - 0
     - comp, through a two-flop synchroniser.
   * -
     -
     - 6
     - 0
     - tdc_done, through a two-flop synchroniser.
   * -
     -
     - 7
     - 0
     - locked output.
   * -
     -
     - 8
     - 0
     - cal_fail output.
   * -
     -
     - 9
     - 0
     - dco_dead output.
   * -
     -
     - 10
     - 0
     - FB monitor state in the CKR domain (FB running).
   * -
     -
     - 11
     - 0
     - The last fine-gain estimate was rejected.
   * -
     -
     - 12
     - 0
     - pd_low output.
   * - 0x0B
     - k_gain
     - 15:0
     - 2560
     - Loop gain K = G / P in fine LSBs per TDC step, with four fractional bits (160.0 at reset). Saturates at 1023.9.
   * - 0x0C
     - fine_code
     - 9:0
     - 512
     - Fine code applied to the DCO.
   * - 0x0D
     - tdc_count
     - 5:0
     - 0
     - Number of ones in the last TDC word.
   * - 0x0E
     - error
     - 15:0
     - 0
     - Phase error of the last TDC word after the clamp, in steps with four fractional bits, two's complement.
   * - 0x0F
     - sequence
     - 3:0
     - 1
     - Sequencer state: 0 idle (manual), 1 start-up, 2 calibration, 3 band search, 4 calibration at the band, 5 zero and period, 6 acquisition, 7 fine gain, 8 lock wait, 9 locked, 10 failed.
   * -
     -
     - 6:4
     - 0
     - Failure cause (section 7), 0 when none.
   * - 0x10
     - cal_band
     - 5:0
     - 32
     - Band chosen by the band search.
   * - 0x11
     - cal_bias
     - 2:0
     - 7
     - Bias code found by the last calibration.
   * - 0x12
     - cal_res
     - 9:0
     - 1023
     - Resistor code found by the last calibration.
   * - 0x13
     - coarse_out
     - 5:0
     - 32
     - Coarse code applied to the DCO, including acquisition's band steps.
   * - 0x14
     - bias_out
     - 2:0
     - 7
     - Bias code applied to the DCO.
   * - 0x15
     - res_out
     - 9:0
     - 1023
     - Resistor code applied to the DCO.
   * - 0x16
     - restarts
     - 3:0
     - 0
     - Restarts after a dead DCO.
   * - 0x17
     - losses
     - 7:0
     - 0
     - Losses of lock, saturating at 255.
   * - 0x18
     - coarse_steps
     - 2:0
     - 0
     - Coarse steps taken by the present acquisition.
   * - 0x19
     - gain_sum
     - 15:0
     - 0
     - Window sum S of the last fine-gain estimate, in TDC steps, two's complement.

10.4 Sequence
-------------

The waits and decision counts of the sequence are listed below. Each is in CKR
cycles unless stated, and a wait of 0 acts as 1.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 10 58

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0x20
     - startup_wait
     - 15:0
     - 32
     - Start-up wait at the start codes. It covers the FB monitor's 16 reference cycles before CKR runs retimed (cycle 18 in the logic bench) and the DCO's start, 4.5 ns at most.
   * - 0x21
     - reset_cycles
     - 7:0
     - 7
     - pd_rst high at the start of a trial, from its code change. 7 cycles are at least 55.5 ns, for 40 ns of DCO settling with 20 % to spare (section 4).
   * - 0x22
     - amp_wait
     - 7:0
     - 9
     - Wait after pd_rst falls before comp is read, and after pd_low rises in a trial before the low-threshold read. Three cycles of it are comparator and synchroniser latency, so 9 cycles read the detector at least 47.5 ns after the change, for 37 ns of settling with 20 % to spare (section 4).
   * - 0x23
     - amp_reads
     - 3:0
     - 3
     - Decision count. Reads of comp at the target a trial, on consecutive cycles after amp_wait, decided by majority (2 of 3 at reset).
   * - 0x24
     - low_wait
     - 7:0
     - 11
     - Wait after pd_low rises in a running check, before its read. 11 cycles read the detector at least 63.5 ns after pd_low rises, for 60 ns in which a dead tank's vpk must bleed below the low threshold (250 fF and 130 kΩ, about 33 ns a time constant) and the low threshold must settle (27 ns at ss_hot, peak detector bench, schematic). The 60 ns stands until the peak detector bench measures the bleed.
   * - 0x25
     - restart_limit
     - 3:0
     - 3
     - Restarts allowed after a dead DCO before cal_fail.
   * - 0x26
     - check_interval
     - 15:0
     - 256
     - Interval of the low-threshold check while the loop runs. A check due during the fine-gain estimate waits for its end.
   * - 0x27
     - band_settle
     - 7:0
     - 2
     - Wait after a band change before the divider restart, in the band search and in acquisition.
   * - 0x28
     - band_first
     - 7:0
     - 6
     - Place of the first band-search reading after the restart and after the restore of the trial codes (section 5). Acquisition restarts the divider no earlier after its pull codes are applied, and ends its pull no earlier after the restart.
   * - 0x29
     - band_span
     - 9:0
     - 64
     - Cycles between the two readings of a band decision, and the limit of its pull (section 5). band_first + band_span also limits the pull of acquisition.
   * - 0x2A
     - band_half
     - 9:0
     - 187
     - Fine-code raise of the band retries, in fine codes.
   * - 0x2B
     - read_skip
     - 7:0
     - 4
     - Cycles skipped after each tdc_sel change of the zero and period readings.
   * - 0x2C
     - read_shift
     - 2:0
     - 6
     - Readings a select as a power of two (64). Values above 6 act as 6 and values below 2 as 2, so that each set holds whole periods of the dither count.
   * - 0x2D
     - rail_wait
     - 7:0
     - 16
     - Cycles out of TDC saturation before an integrator rail counts. A rail held for 16 times as long also counts while saturated (section 7).
   * - 0x2E
     - step_limit
     - 2:0
     - 4
     - Coarse steps allowed in one acquisition.
   * - 0x2F
     - acquire_limit
     - 15:0
     - 2048
     - Time-out of acquisition and of the wait for lock.
   * - 0x30
     - settle_cycles
     - 7:0
     - 32
     - Cycles under lock_window before the fine-gain estimate.
   * - 0x31
     - lock_cycles
     - 7:0
     - 64
     - Cycles under lock_window before locked rises.
   * - 0x32
     - lock_window
     - 10:0
     - 32
     - Lock window on the error magnitude, in steps with four fractional bits (2.0 steps).
   * - 0x33
     - loss_cycles
     - 7:0
     - 16
     - Cycles over loss_window that make a loss of lock.
   * - 0x34
     - loss_window
     - 10:0
     - 128
     - Loss window on the error magnitude, in steps with four fractional bits (8.0 steps).
   * - 0x35
     - gain_step
     - 7:0
     - 24
     - Fine-code step of the fine-gain estimate.
   * - 0x36
     - gain_half
     - 7:0
     - 128
     - Cycles of each half of the fine-gain estimate.
   * - 0x37
     - gain_window
     - 5:0
     - 40
     - Samples in each window of the fine-gain estimate. Must be a multiple of 4, a whole number of periods of the dither count, or the estimate is rejected.
   * - 0x38
     - gain_guard
     - 5:0
     - 6
     - Samples skipped after each code change of the fine-gain estimate.
   * - 0x39
     - band_skip
     - 7:0
     - 10
     - Cycles after the first watched reading of a band-search pull within which an early word reads fast; later it reads slow (section 5).
