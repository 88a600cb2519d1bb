# Closed loop: the transistor run corrects at half the model's rate

## 1. Failure

The loop bench (`signoff sim signoff/osarq.toml loop --corner C`, schematic)
with the code lines held at the start codes in the operating point started
the ten-cycle transistor run in lock at every corner (drift 1.3, 0.1 and
1.9 ps before the shift, ten REF and ten FBR edges, fine code down by 144,
147 and 125 after REF moved later), and its settling runs met the lock rows
(9.0, 6.9 and 7.8 ps at tt, ss_hot and ff_cold). But the transistor
response recovered at about half the model's rate: 8 cycles after the shift
it stood at -88.5 ps at tt against the model's -66.1 ps, so model_agreement
read 22.4, 27.7 and 18.1 %.

## 2. Cause

The DCO was still moving when REF started and was not at the presets'
frequency. Zero crossings of the tank in 2 ns windows of the tt run rose from
3.99940 GHz at 44 ns to 4.00151 GHz at 72 ns, in steps that halved about
every 8 ns: the output level was still settling from the calibrated codes
written at 12 ns (time constant about 12 ns, from some 30 MHz away), and 33
ns later about 2 MHz of that was left. FB's period was 1 to 3 ps short of
8 ns in the cycles before the shift. At ff_cold the DCO had settled by 60 ns
but at 4.0011 GHz, 1.1 MHz fast. The loop first acts on the shifted REF edge, so
both errors acted as a ramp of 2 to 3 ps a cycle against the correction: the
first proportional step lengthened FB's period by 6.3 ps (3.3 MHz for 157
fine codes, 21 kHz per code), but the net recovery was 3.3 ps a cycle. The
presets had been read on the light deck in windows from 49 to 89 ns, with
the same settling under way, and the fine code lay 290 LSBs from the codes
where the fine gain was taken, while the fine step varies along the code
(21 to 27 kHz at tt, dco bench).

## 3. Fix

The calibrated codes are written at 7 ns, once the DCO has started (4.5 ns
at most at ss_hot), and the run pauses at 67 ns, five time constants later,
so about 0.2 MHz is left. The light-deck runs read their frequencies from
67 ns on as well, and one more light-deck run at the chosen codes corrects
the fine code by what it is off (printed as `preset_check_khz`, the error
before the correction). This lengthens the transistor run from 134 to 156 ns.
