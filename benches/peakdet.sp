peak detector transfer, trip amplitudes and settling
* ------------------------------------------------------------------------------
* peakdet.sp    Peak detector trips at both thresholds and settling
* ------------------------------------------------------------------------------

.param fdco = 4g
.param vcm  = 0.6
.param rsrc = 70

* ------------------------------------------------------------------------------
* Supply, reset and comparator clock
* ------------------------------------------------------------------------------

vsup   vdda   0      {vdd}
* rst is released at the 10 ns clock edge, as the logic releases it, so the
* comparator reads fall 8, 16 and 24 ns later as in a calibration trial
vrst   rstsrc 0      pwl(0 0 10n 0 10.03n {vdd})
xrst   rst    rstsrc vdda   0      sg13g2_inv_1
vck    cksrc  0      pulse(0 {vdd} 2n 30p 30p 3.97n 8n)
xckb   ckb    cksrc  vdda   0      sg13g2_inv_1
xckd   ck     ckb    vdda   0      sg13g2_inv_1

* ------------------------------------------------------------------------------
* Tank signals, one detector and comparator per amplitude
* ------------------------------------------------------------------------------

* differential peak amplitudes 0.50, 0.60, 0.66 V, the target (0.6 VDD), 0.78,
* 0.90 and 1.10 V
vp0    sp0    0      sin({vcm} 0.250 {fdco})
vn0    sn0    0      sin({vcm} -0.250 {fdco})
rp0    sp0    inp0   {rsrc}
rn0    sn0    inn0   {rsrc}
xpd0   inp0   inn0   vpk0   vref0  rst    0      vdda   0      peakdet
xcmp0  vpk0   vref0  ck     cmp0   vdda   0      comparator
xld0   cmpb0  cmp0   vdda   0      sg13g2_inv_1

vp1    sp1    0      sin({vcm} 0.300 {fdco})
vn1    sn1    0      sin({vcm} -0.300 {fdco})
rp1    sp1    inp1   {rsrc}
rn1    sn1    inn1   {rsrc}
xpd1   inp1   inn1   vpk1   vref1  rst    0      vdda   0      peakdet
xcmp1  vpk1   vref1  ck     cmp1   vdda   0      comparator
xld1   cmpb1  cmp1   vdda   0      sg13g2_inv_1

vp2    sp2    0      sin({vcm} 0.330 {fdco})
vn2    sn2    0      sin({vcm} -0.330 {fdco})
rp2    sp2    inp2   {rsrc}
rn2    sn2    inn2   {rsrc}
xpd2   inp2   inn2   vpk2   vref2  rst    0      vdda   0      peakdet
xcmp2  vpk2   vref2  ck     cmp2   vdda   0      comparator
xld2   cmpb2  cmp2   vdda   0      sg13g2_inv_1

vp3    sp3    0      sin({vcm} {0.3*vdd} {fdco})
vn3    sn3    0      sin({vcm} {-0.3*vdd} {fdco})
rp3    sp3    inp3   {rsrc}
rn3    sn3    inn3   {rsrc}
xpd3   inp3   inn3   vpk3   vref3  rst    0      vdda   0      peakdet
xcmp3  vpk3   vref3  ck     cmp3   vdda   0      comparator
xld3   cmpb3  cmp3   vdda   0      sg13g2_inv_1

vp4    sp4    0      sin({vcm} 0.390 {fdco})
vn4    sn4    0      sin({vcm} -0.390 {fdco})
rp4    sp4    inp4   {rsrc}
rn4    sn4    inn4   {rsrc}
xpd4   inp4   inn4   vpk4   vref4  rst    0      vdda   0      peakdet
xcmp4  vpk4   vref4  ck     cmp4   vdda   0      comparator
xld4   cmpb4  cmp4   vdda   0      sg13g2_inv_1

vp5    sp5    0      sin({vcm} 0.450 {fdco})
vn5    sn5    0      sin({vcm} -0.450 {fdco})
rp5    sp5    inp5   {rsrc}
rn5    sn5    inn5   {rsrc}
xpd5   inp5   inn5   vpk5   vref5  rst    0      vdda   0      peakdet
xcmp5  vpk5   vref5  ck     cmp5   vdda   0      comparator
xld5   cmpb5  cmp5   vdda   0      sg13g2_inv_1

vp6    sp6    0      sin({vcm} 0.550 {fdco})
vn6    sn6    0      sin({vcm} -0.550 {fdco})
rp6    sp6    inp6   {rsrc}
rn6    sn6    inn6   {rsrc}
xpd6   inp6   inn6   vpk6   vref6  rst    0      vdda   0      peakdet
xcmp6  vpk6   vref6  ck     cmp6   vdda   0      comparator
xld6   cmpb6  cmp6   vdda   0      sg13g2_inv_1

* ------------------------------------------------------------------------------
* Low threshold select
* ------------------------------------------------------------------------------

* lowon is held high, lowup rises and lowdn falls at 15 ns, each through a
* kit inverter with a 30 ps edge at its input
vlow   lowsrc 0      0
xlow   lowon  lowsrc vdda   0      sg13g2_inv_1
vlup   lupsrc 0      pwl(0 {vdd} 15n {vdd} 15.03n 0)
xlup   lowup  lupsrc vdda   0      sg13g2_inv_1
vldn   ldnsrc 0      pwl(0 0 15n 0 15.03n {vdd})
xldn   lowdn  ldnsrc vdda   0      sg13g2_inv_1

* ------------------------------------------------------------------------------
* Low threshold sweep
* ------------------------------------------------------------------------------

* differential peak amplitudes 0.22, 0.26, 0.30, 0.34, 0.38 and 0.42 V
vp7    sp7    0      sin({vcm} 0.110 {fdco})
vn7    sn7    0      sin({vcm} -0.110 {fdco})
rp7    sp7    inp7   {rsrc}
rn7    sn7    inn7   {rsrc}
xpd7   inp7   inn7   vpk7   vref7  rst    lowon  vdda   0      peakdet
xcmp7  vpk7   vref7  ck     cmp7   vdda   0      comparator
xld7   cmpb7  cmp7   vdda   0      sg13g2_inv_1

vp8    sp8    0      sin({vcm} 0.130 {fdco})
vn8    sn8    0      sin({vcm} -0.130 {fdco})
rp8    sp8    inp8   {rsrc}
rn8    sn8    inn8   {rsrc}
xpd8   inp8   inn8   vpk8   vref8  rst    lowon  vdda   0      peakdet
xcmp8  vpk8   vref8  ck     cmp8   vdda   0      comparator
xld8   cmpb8  cmp8   vdda   0      sg13g2_inv_1

vp9    sp9    0      sin({vcm} 0.150 {fdco})
vn9    sn9    0      sin({vcm} -0.150 {fdco})
rp9    sp9    inp9   {rsrc}
rn9    sn9    inn9   {rsrc}
xpd9   inp9   inn9   vpk9   vref9  rst    lowon  vdda   0      peakdet
xcmp9  vpk9   vref9  ck     cmp9   vdda   0      comparator
xld9   cmpb9  cmp9   vdda   0      sg13g2_inv_1

vp10    sp10    0      sin({vcm} 0.170 {fdco})
vn10    sn10    0      sin({vcm} -0.170 {fdco})
rp10    sp10    inp10   {rsrc}
rn10    sn10    inn10   {rsrc}
xpd10   inp10   inn10   vpk10   vref10  rst    lowon  vdda   0      peakdet
xcmp10  vpk10   vref10  ck     cmp10   vdda   0      comparator
xld10   cmpb10  cmp10   vdda   0      sg13g2_inv_1

vp11    sp11    0      sin({vcm} 0.190 {fdco})
vn11    sn11    0      sin({vcm} -0.190 {fdco})
rp11    sp11    inp11   {rsrc}
rn11    sn11    inn11   {rsrc}
xpd11   inp11   inn11   vpk11   vref11  rst    lowon  vdda   0      peakdet
xcmp11  vpk11   vref11  ck     cmp11   vdda   0      comparator
xld11   cmpb11  cmp11   vdda   0      sg13g2_inv_1

vp12    sp12    0      sin({vcm} 0.210 {fdco})
vn12    sn12    0      sin({vcm} -0.210 {fdco})
rp12    sp12    inp12   {rsrc}
rn12    sn12    inn12   {rsrc}
xpd12   inp12   inn12   vpk12   vref12  rst    lowon  vdda   0      peakdet
xcmp12  vpk12   vref12  ck     cmp12   vdda   0      comparator
xld12   cmpb12  cmp12   vdda   0      sg13g2_inv_1

* ------------------------------------------------------------------------------
* Stopped and weakest running tank at the low threshold
* ------------------------------------------------------------------------------

* A stopped tank sits at its DC level. The ripple is 10 mV differential peak
* at 8.8 GHz, four times what the self-oscillating divider leaves behind
* 70 Ohm in the div2_stopped testbench at ff_cold, on top of 30 mV of common
* mode supply ripple at 4.4 GHz.
vrip13 sc13   0      sin(0 0.030 4.4g)
vp13   sp13   sc13   sin({vcm} 0.005 8.8g)
vn13   sn13   sc13   sin({vcm} -0.005 8.8g)
rp13   sp13   inp13  {rsrc}
rn13   sn13   inn13  {rsrc}
xpd13  inp13  inn13  vpk13  vref13 rst    lowon  vdda   0      peakdet
xcmp13 vpk13  vref13 ck     cmp13  vdda   0      comparator
xld13  cmpb13 cmp13  vdda   0      sg13g2_inv_1

* The smallest calibrated swing is the target less 5 %, 0.57 VDD. The same
* tank drives the two detectors whose low input switches at 15 ns.
vp14   sp14   0      sin({vcm} {0.285*vdd} {fdco})
vn14   sn14   0      sin({vcm} {-0.285*vdd} {fdco})
rp14   sp14   inp14  {rsrc}
rn14   sn14   inn14  {rsrc}
xpd14  inp14  inn14  vpk14  vref14 rst    lowon  vdda   0      peakdet
xcmp14 vpk14  vref14 ck     cmp14  vdda   0      comparator
xld14  cmpb14 cmp14  vdda   0      sg13g2_inv_1

rp15   sp14   inp15  {rsrc}
rn15   sn14   inn15  {rsrc}
xpd15  inp15  inn15  vpk15  vref15 rst    lowup  vdda   0      peakdet
xcmp15 vpk15  vref15 ck     cmp15  vdda   0      comparator
xld15  cmpb15 cmp15  vdda   0      sg13g2_inv_1

rp16   sp14   inp16  {rsrc}
rn16   sn14   inn16  {rsrc}
xpd16  inp16  inn16  vpk16  vref16 rst    lowdn  vdda   0      peakdet
xcmp16 vpk16  vref16 ck     cmp16  vdda   0      comparator
xld16  cmpb16 cmp16  vdda   0      sg13g2_inv_1

.option method=trap

.control
set num_threads=1
tran 5p 82n 0 5p
let half = mean(v(vdda)) / 2
let target = 0.6 * mean(v(vdda))

* vpk - vref averaged over the last clock period, 64 ns after rst falls
let amp = vector(7)
let dv = vector(7)
let diff0 = v(vpk0) - v(vref0)
meas tran dm0 avg diff0 from=74n to=82n
let amp[0] = 0.50
let dv[0] = dm0
let vdiff_0p50_mv = dm0 * 1e3
echo "vdiff_0p50_mv = $&vdiff_0p50_mv"
let diff1 = v(vpk1) - v(vref1)
meas tran dm1 avg diff1 from=74n to=82n
let amp[1] = 0.60
let dv[1] = dm1
let vdiff_0p60_mv = dm1 * 1e3
echo "vdiff_0p60_mv = $&vdiff_0p60_mv"
let diff2 = v(vpk2) - v(vref2)
meas tran dm2 avg diff2 from=74n to=82n
let amp[2] = 0.66
let dv[2] = dm2
let vdiff_0p66_mv = dm2 * 1e3
echo "vdiff_0p66_mv = $&vdiff_0p66_mv"
let diff3 = v(vpk3) - v(vref3)
meas tran dm3 avg diff3 from=74n to=82n
let amp[3] = 0.6 * mean(v(vdda))
let dv[3] = dm3
let vdiff_target_mv = dm3 * 1e3
echo "vdiff_target_mv = $&vdiff_target_mv"
let diff4 = v(vpk4) - v(vref4)
meas tran dm4 avg diff4 from=74n to=82n
let amp[4] = 0.78
let dv[4] = dm4
let vdiff_0p78_mv = dm4 * 1e3
echo "vdiff_0p78_mv = $&vdiff_0p78_mv"
let diff5 = v(vpk5) - v(vref5)
meas tran dm5 avg diff5 from=74n to=82n
let amp[5] = 0.90
let dv[5] = dm5
let vdiff_0p90_mv = dm5 * 1e3
echo "vdiff_0p90_mv = $&vdiff_0p90_mv"
let diff6 = v(vpk6) - v(vref6)
meas tran dm6 avg diff6 from=74n to=82n
let amp[6] = 1.10
let dv[6] = dm6
let vdiff_1p10_mv = dm6 * 1e3
echo "vdiff_1p10_mv = $&vdiff_1p10_mv"

* first sign change from below to above, interpolated
let trip_amp_v = 0
let k = 5
while k ge 0
  let low = dv[k]
  let high = dv[k + 1]
  if (low lt 0) and (high ge 0)
    let trip_amp_v = amp[k] + (amp[k + 1] - amp[k]) * low / (low - high)
  end
  let k = k - 1
end
let trip_error_pct = (trip_amp_v / target - 1) * 100
echo "trip_amp_v = $&trip_amp_v"
echo "trip_error_pct = $&trip_error_pct"

* ------------------------------------------------------------------------------
* Settling after reset and comparator latency
* ------------------------------------------------------------------------------

* vpk - vref of the detector at the target swing is read just before each clock edge, as
* the comparator decides on it, averaged over the tank period before the read
* so the 4 GHz ripple drops out. The comparator kicks its inputs at every
* edge, so values between edges are never used. Edge 0 is the one that
* releases rst, and edge 8 (64 ns later) gives the settled value.
meas tran trelease when v(rst)=$&half fall=1
let period = 1 / 4e9
let t_from = trelease - 0.5e-9
meas tran tedge0 when v(ck)=$&half rise=1 from=$&t_from
let n_edge = 9
let read = vector(n_edge)
let read_t = vector(n_edge)
let k = 0
while k lt n_edge
  let t_read = tedge0 + k * 8e-9 - 0.05e-9
  let t_from = t_read - period
  meas tran x_read avg diff3 from=$&t_from to=$&t_read
  let read[k] = x_read
  let read_t[k] = t_read + 0.05e-9
  let k = k + 1
end
let x_end = read[n_edge - 1]
let detector_end_slope_mv_per_ns = (read[n_edge - 1] - read[n_edge - 2]) * 1e3 / 8
let detector_settled_mv = x_end * 1e3
echo "detector_end_slope_mv_per_ns = $&detector_end_slope_mv_per_ns"
echo "detector_settled_mv = $&detector_settled_mv"

* detector_read_ns is the first read from which on every read lies within
* 1 mV of the settled value. detector_settle_ns puts the entry into that band
* between the last read outside it and the next one, on a log scale of the
* error as for an exponential approach.
let last_out = -1
let k = 0
while k lt n_edge - 1
  if abs(read[k] - x_end) gt 0.001
    let last_out = k
  end
  let k = k + 1
end
let first_valid = last_out + 1
let detector_read_ns = (read_t[first_valid] - trelease) * 1e9
let detector_settle_ns = detector_read_ns
if last_out ge 0
  let e_out = abs(read[last_out] - x_end)
  let e_in = abs(read[first_valid] - x_end)
  if e_in gt 1e-6
    let share = ln(e_out / 0.001) / ln(e_out / e_in)
    if share gt 1
      let share = 1
    end
    if share lt 0
      let share = 0
    end
    let detector_settle_ns = (read_t[last_out] - trelease) * 1e9 + 8 * share
  end
end
let read_8ns_mv = read[1] * 1e3
let read_16ns_mv = read[2] * 1e3
let read_24ns_mv = read[3] * 1e3
let read_32ns_mv = read[4] * 1e3
let read_40ns_mv = read[5] * 1e3
echo "detector_settle_ns = $&detector_settle_ns"
echo "detector_read_ns = $&detector_read_ns"
echo "read_8ns_mv = $&read_8ns_mv"
echo "read_16ns_mv = $&read_16ns_mv"
echo "read_24ns_mv = $&read_24ns_mv"
echo "read_32ns_mv = $&read_32ns_mv"
echo "read_40ns_mv = $&read_40ns_mv"

* Clock to output of the 0.78, 0.90 and 1.10 V comparators at their first
* rising output after the release, measured from their own clock input. The
* slowest counts.
let comparator_latency_ps = 0
meas tran tout4 when v(cmp4)=$&half rise=1 from=$&trelease
meas tran tout5 when v(cmp5)=$&half rise=1 from=$&trelease
meas tran tout6 when v(cmp6)=$&half rise=1 from=$&trelease
let tout = vector(3)
let tout[0] = tout4
let tout[1] = tout5
let tout[2] = tout6
let k = 0
while k lt 3
  let t_out = tout[k]
  let t_from = t_out - 8e-9
  meas tran tck_before when v(ck)=$&half rise=1 from=$&t_from
  let latency = (t_out - tck_before) * 1e12
  if latency gt comparator_latency_ps
    let comparator_latency_ps = latency
  end
  let k = k + 1
end
echo "comparator_latency_ps = $&comparator_latency_ps"

* ------------------------------------------------------------------------------
* Low threshold
* ------------------------------------------------------------------------------

let low_amp = vector(6)
let low_dv = vector(6)
let diff7 = v(vpk7) - v(vref7)
meas tran dm7 avg diff7 from=74n to=82n
let low_amp[0] = 0.22
let low_dv[0] = dm7
let low_vdiff_0p22_mv = dm7 * 1e3
echo "low_vdiff_0p22_mv = $&low_vdiff_0p22_mv"
let diff8 = v(vpk8) - v(vref8)
meas tran dm8 avg diff8 from=74n to=82n
let low_amp[1] = 0.26
let low_dv[1] = dm8
let low_vdiff_0p26_mv = dm8 * 1e3
echo "low_vdiff_0p26_mv = $&low_vdiff_0p26_mv"
let diff9 = v(vpk9) - v(vref9)
meas tran dm9 avg diff9 from=74n to=82n
let low_amp[2] = 0.30
let low_dv[2] = dm9
let low_vdiff_0p30_mv = dm9 * 1e3
echo "low_vdiff_0p30_mv = $&low_vdiff_0p30_mv"
let diff10 = v(vpk10) - v(vref10)
meas tran dm10 avg diff10 from=74n to=82n
let low_amp[3] = 0.34
let low_dv[3] = dm10
let low_vdiff_0p34_mv = dm10 * 1e3
echo "low_vdiff_0p34_mv = $&low_vdiff_0p34_mv"
let diff11 = v(vpk11) - v(vref11)
meas tran dm11 avg diff11 from=74n to=82n
let low_amp[4] = 0.38
let low_dv[4] = dm11
let low_vdiff_0p38_mv = dm11 * 1e3
echo "low_vdiff_0p38_mv = $&low_vdiff_0p38_mv"
let diff12 = v(vpk12) - v(vref12)
meas tran dm12 avg diff12 from=74n to=82n
let low_amp[5] = 0.42
let low_dv[5] = dm12
let low_vdiff_0p42_mv = dm12 * 1e3
echo "low_vdiff_0p42_mv = $&low_vdiff_0p42_mv"

* A sweep that never changes sign prints no trip, so the run shows an
* unparsed line instead of a number.
let low_found = 0
let k = 4
while k ge 0
  let low = low_dv[k]
  let high = low_dv[k + 1]
  if (low lt 0) and (high ge 0)
    let low_trip_mv = (low_amp[k] + (low_amp[k + 1] - low_amp[k]) * low / (low - high)) * 1e3
    let low_found = 1
  end
  let k = k - 1
end
if low_found
  let low_trip_share_pct = low_trip_mv / target / 10
  echo "low_trip_mv = $&low_trip_mv"
  echo "low_trip_share_pct = $&low_trip_share_pct"
else
  echo "low_trip_mv = no sign change from 0.22 to 0.42 V"
end

* readings: vpk - vref over the last clock period, comp after the 74 ns edge
let diff13 = v(vpk13) - v(vref13)
meas tran dm13 avg diff13 from=74n to=82n
meas tran comp13 find v(cmp13) at=81.9n
let stopped_vdiff_mv = dm13 * 1e3
let stopped_comp = comp13 gt half
echo "stopped_vdiff_mv = $&stopped_vdiff_mv"
echo "stopped_comp = $&stopped_comp"
let diff14 = v(vpk14) - v(vref14)
meas tran dm14 avg diff14 from=74n to=82n
meas tran comp14 find v(cmp14) at=81.9n
let running_vdiff_mv = dm14 * 1e3
let running_comp = comp14 gt half
echo "running_vdiff_mv = $&running_vdiff_mv"
echo "running_comp = $&running_comp"

* vref settling after low switches at 15 ns. The comparator kicks vref by
* about 4 mV at every clock edge, so vref is read just before each edge,
* against the sample at 82 ns with the same 1.5 mV band.
meas tran edge_up when v(lowup)=$&half rise=1
meas tran edge_down when v(lowdn)=$&half fall=1
let n_low = 9
let edge = vector(n_low) * 8e-9 + 1.8e-8
let up = vector(n_low)
let down = vector(n_low)
let k = 0
while k lt n_low
  let t_read = edge[k] - 0.01e-9
  meas tran u_k find v(vref15) at=$&t_read
  meas tran d_k find v(vref16) at=$&t_read
  let up[k] = u_k
  let down[k] = d_k
  let k = k + 1
end
let u_end = up[n_low - 1]
let d_end = down[n_low - 1]
let settled_up = n_low - 1
let settled_down = n_low - 1
let inside_up = 1
let inside_down = 1
let k = n_low - 2
while k ge 0
  if abs(up[k] - u_end) gt 0.0015
    let inside_up = 0
  end
  if abs(down[k] - d_end) gt 0.0015
    let inside_down = 0
  end
  if inside_up
    let settled_up = k
  end
  if inside_down
    let settled_down = k
  end
  let k = k - 1
end
let vref_settle_low_ns = (edge[settled_up] - edge_up) * 1e9
let vref_settle_normal_ns = (edge[settled_down] - edge_down) * 1e9
let vref_step_mv = (d_end - u_end) * 1e3
echo "vref_settle_low_ns = $&vref_settle_low_ns"
echo "vref_settle_normal_ns = $&vref_settle_normal_ns"
echo "vref_step_mv = $&vref_step_mv"

.endc

.end
