=======================
Osarq logic registers
=======================

1. Register port
================

The logic holds sixty-four 16-bit addresses, of which fifteen are used. A
register is written at the rising CKR edge on which reg_we is high, and
reg_rdata shows the register at reg_addr without a clock. Unused addresses read
as zero and ignore writes, and the unused bits of a register read as zero.

The DCO codes (coarse, fine, bias and res) drive the DCO directly from these
registers until the sequencer is added, so a bench can start the loop from
preset codes. With the loop enabled, the fine register is the value the
integrator starts from, and the fine code is the loop's own. The zero and
period registers hold TDC steps with four fractional bits (20.0 steps is 320).
Writing the zero, the period or the gain starts the divider that forms the
loop gain K and the products of K with the zero and with the clamp. These end
within 40 CKR cycles, and the previous set stays in use until then.

2. Register map
===============

The registers and their fields are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 8 10 52

   * - Address
     - Register
     - Bits
     - Access
     - Reset
     - Function
   * - 0x00
     - control
     - 0
     - RW
     - 0
     - loop_en. Closes the loop. While it is low the fine code is the fine register and the integrator holds.
   * -
     -
     - 1
     - RW
     - 0
     - dither_en. Runs the 2-bit dither LFSR, one step a CKR cycle. While it is low the dither output is 0.
   * -
     -
     - 3:2
     - RW
     - 0
     - tdc_sel. TDC start input: 0 REF, 1 FBR through the matched delay, 2 FBR through the bypass, 3 FBR2 through the bypass.
   * -
     -
     - 4
     - RW
     - 0
     - ckr_sel output to the retimer.
   * -
     -
     - 5
     - RW
     - 0
     - div_restart output to the TSPC divider.
   * -
     -
     - 6
     - RW
     - 0
     - pd_rst output to the peak detector.
   * -
     -
     - 7
     - RW
     - 0
     - tdc_clr output to the TDC.
   * -
     -
     - 8
     - RW
     - 0
     - Lock flag. Drives the locked output until lock detection is added.
   * - 0x01
     - coarse
     - 5:0
     - RW
     - 32
     - Coarse band code.
   * - 0x02
     - fine
     - 9:0
     - RW
     - 512
     - Fine code with the loop open, and the integrator's start value.
   * - 0x03
     - bias
     - 2:0
     - RW
     - 7
     - DCO bias code. The reset value is the strongest code, the calibration's start.
   * - 0x04
     - res
     - 9:0
     - RW
     - 1023
     - DCO source-resistor code. The reset value is the strongest code, so the DCO starts at reset and both calibration steps search down from there.
   * - 0x05
     - zero
     - 9:0
     - RW
     - 320
     - TDC reading at zero phase error, in steps with four fractional bits (320 is half of a 40-stage TDC).
   * - 0x06
     - period
     - 15:0
     - RW
     - 500
     - DCO period P in TDC steps with four fractional bits (31.25 steps), the reading at tdc_sel 2 less the reading at tdc_sel 3. The phase error is clamped at half of it, and never beyond 63.94 steps.
   * - 0x07
     - gain
     - 15:0
     - RW
     - 5000
     - Fine gain G, the fine-code change that moves the phase by one DCO period in one reference cycle (f_ref / K_DCO).
   * - 0x08
     - alpha
     - 3:0
     - RW
     - 4
     - Proportional gain alpha as a right shift (2^-4).
   * - 0x09
     - rho
     - 3:0
     - RW
     - 3
     - Integral gain multiplier.
   * -
     -
     - 12:8
     - RW
     - 13
     - Integral gain right shift. The integral gain rho is multiplier · 2^-shift (3 · 2^-13).
   * - 0x0A
     - status
     - 0
     - RO
     - 0
     - Last TDC word all zeros.
   * -
     -
     - 1
     - RO
     - 0
     - Last TDC word all ones.
   * -
     -
     - 2
     - RO
     - 0
     - Gain divider busy.
   * -
     -
     - 3
     - RO
     - 0
     - Integrator held at the low rail (code 0) in the last cycle.
   * -
     -
     - 4
     - RO
     - 0
     - Integrator held at the high rail (code 1023) in the last cycle.
   * -
     -
     - 5
     - RO
     - 0
     - comp, through a two-flop synchroniser.
   * -
     -
     - 6
     - RO
     - 0
     - tdc_done, through a two-flop synchroniser.
   * -
     -
     - 7
     - RO
     - 0
     - locked output.
   * - 0x0B
     - k_gain
     - 15:0
     - RO
     - 2560
     - Loop gain K = G / P in fine LSBs per TDC step, with four fractional bits (160.0 at reset). Saturates at 1023.9.
   * - 0x0C
     - fine_code
     - 9:0
     - RO
     - 512
     - Fine code applied to the DCO.
   * - 0x0D
     - tdc_count
     - 5:0
     - RO
     - 0
     - Number of ones in the last TDC word.
   * - 0x0E
     - error
     - 15:0
     - RO
     - 0
     - Phase error of the last TDC word after the clamp, in steps with four fractional bits, two's complement.
