peak detector transfer, trip amplitude and settling
* ------------------------------------------------------------------------------
* peakdet.sp    Peak detector trip amplitude and reset settling
* ------------------------------------------------------------------------------

.param fdco = 4g
.param vcm  = 0.6
.param rsrc = 70

* ------------------------------------------------------------------------------
* Supply, reset and comparator clock
* ------------------------------------------------------------------------------

vsup   vdda   0      {vdd}
* rst is asserted for the first 5 ns and released with a 30 ps edge
vrst   rstsrc 0      pwl(0 0 5n 0 5.03n {vdd})
xrst   rst    rstsrc vdda   0      sg13g2_inv_1
vck    cksrc  0      pulse(0 {vdd} 2n 30p 30p 3.97n 8n)
xckb   ckb    cksrc  vdda   0      sg13g2_inv_1
xckd   ck     ckb    vdda   0      sg13g2_inv_1

* ------------------------------------------------------------------------------
* Tank signals, one detector and comparator per amplitude
* ------------------------------------------------------------------------------

* differential peak amplitudes 0.50, 0.60, 0.66, 0.72, 0.78, 0.90 and 1.10 V
vp0    sp0    0      sin({vcm} 0.250 {fdco})
vn0    sn0    0      sin({vcm} -0.250 {fdco})
rp0    sp0    inp0   {rsrc}
rn0    sn0    inn0   {rsrc}
xpd0   inp0   inn0   vpk0   vref0  rst    vdda   0      peakdet
xcmp0  vpk0   vref0  ck     cmp0   vdda   0      comparator
xld0   cmpb0  cmp0   vdda   0      sg13g2_inv_1

vp1    sp1    0      sin({vcm} 0.300 {fdco})
vn1    sn1    0      sin({vcm} -0.300 {fdco})
rp1    sp1    inp1   {rsrc}
rn1    sn1    inn1   {rsrc}
xpd1   inp1   inn1   vpk1   vref1  rst    vdda   0      peakdet
xcmp1  vpk1   vref1  ck     cmp1   vdda   0      comparator
xld1   cmpb1  cmp1   vdda   0      sg13g2_inv_1

vp2    sp2    0      sin({vcm} 0.330 {fdco})
vn2    sn2    0      sin({vcm} -0.330 {fdco})
rp2    sp2    inp2   {rsrc}
rn2    sn2    inn2   {rsrc}
xpd2   inp2   inn2   vpk2   vref2  rst    vdda   0      peakdet
xcmp2  vpk2   vref2  ck     cmp2   vdda   0      comparator
xld2   cmpb2  cmp2   vdda   0      sg13g2_inv_1

vp3    sp3    0      sin({vcm} 0.360 {fdco})
vn3    sn3    0      sin({vcm} -0.360 {fdco})
rp3    sp3    inp3   {rsrc}
rn3    sn3    inn3   {rsrc}
xpd3   inp3   inn3   vpk3   vref3  rst    vdda   0      peakdet
xcmp3  vpk3   vref3  ck     cmp3   vdda   0      comparator
xld3   cmpb3  cmp3   vdda   0      sg13g2_inv_1

vp4    sp4    0      sin({vcm} 0.390 {fdco})
vn4    sn4    0      sin({vcm} -0.390 {fdco})
rp4    sp4    inp4   {rsrc}
rn4    sn4    inn4   {rsrc}
xpd4   inp4   inn4   vpk4   vref4  rst    vdda   0      peakdet
xcmp4  vpk4   vref4  ck     cmp4   vdda   0      comparator
xld4   cmpb4  cmp4   vdda   0      sg13g2_inv_1

vp5    sp5    0      sin({vcm} 0.450 {fdco})
vn5    sn5    0      sin({vcm} -0.450 {fdco})
rp5    sp5    inp5   {rsrc}
rn5    sn5    inn5   {rsrc}
xpd5   inp5   inn5   vpk5   vref5  rst    vdda   0      peakdet
xcmp5  vpk5   vref5  ck     cmp5   vdda   0      comparator
xld5   cmpb5  cmp5   vdda   0      sg13g2_inv_1

vp6    sp6    0      sin({vcm} 0.550 {fdco})
vn6    sn6    0      sin({vcm} -0.550 {fdco})
rp6    sp6    inp6   {rsrc}
rn6    sn6    inn6   {rsrc}
xpd6   inp6   inn6   vpk6   vref6  rst    vdda   0      peakdet
xcmp6  vpk6   vref6  ck     cmp6   vdda   0      comparator
xld6   cmpb6  cmp6   vdda   0      sg13g2_inv_1

.option method=trap

.control
set num_threads=1
tran 5p 50n 0 5p
let half = mean(v(vdda)) / 2
let target = 0.6 * mean(v(vdda))

* vpk - vref averaged over the last 5 ns, 40 ns after rst falls
let amp = vector(7)
let dv = vector(7)
let diff0 = v(vpk0) - v(vref0)
meas tran dm0 avg diff0 from=45n to=50n
let amp[0] = 0.50
let dv[0] = dm0
let vdiff_0p50_mv = dm0 * 1e3
echo "vdiff_0p50_mv = $&vdiff_0p50_mv"
let diff1 = v(vpk1) - v(vref1)
meas tran dm1 avg diff1 from=45n to=50n
let amp[1] = 0.60
let dv[1] = dm1
let vdiff_0p60_mv = dm1 * 1e3
echo "vdiff_0p60_mv = $&vdiff_0p60_mv"
let diff2 = v(vpk2) - v(vref2)
meas tran dm2 avg diff2 from=45n to=50n
let amp[2] = 0.66
let dv[2] = dm2
let vdiff_0p66_mv = dm2 * 1e3
echo "vdiff_0p66_mv = $&vdiff_0p66_mv"
let diff3 = v(vpk3) - v(vref3)
meas tran dm3 avg diff3 from=45n to=50n
let amp[3] = 0.72
let dv[3] = dm3
let vdiff_0p72_mv = dm3 * 1e3
echo "vdiff_0p72_mv = $&vdiff_0p72_mv"
let diff4 = v(vpk4) - v(vref4)
meas tran dm4 avg diff4 from=45n to=50n
let amp[4] = 0.78
let dv[4] = dm4
let vdiff_0p78_mv = dm4 * 1e3
echo "vdiff_0p78_mv = $&vdiff_0p78_mv"
let diff5 = v(vpk5) - v(vref5)
meas tran dm5 avg diff5 from=45n to=50n
let amp[5] = 0.90
let dv[5] = dm5
let vdiff_0p90_mv = dm5 * 1e3
echo "vdiff_0p90_mv = $&vdiff_0p90_mv"
let diff6 = v(vpk6) - v(vref6)
meas tran dm6 avg diff6 from=45n to=50n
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

* Settling of the 0.72 V detector is read from vpk - vref just before each
* comparator clock edge, because that is what the comparator decides on. It
* counts from the first edge after which every sample stays within 1.5 mV
* (0.6 % of the target) of the sample at 50 ns.
meas tran trelease when v(rst)=$&half fall=1
let edge = vector(6) * 8e-9 + 1e-8
let sample = vector(6)
meas tran s0 find diff3 at=10n
meas tran s1 find diff3 at=18n
meas tran s2 find diff3 at=26n
meas tran s3 find diff3 at=34n
meas tran s4 find diff3 at=42n
meas tran s5 find diff3 at=49.99n
let sample[0] = s0
let sample[1] = s1
let sample[2] = s2
let sample[3] = s3
let sample[4] = s4
let sample[5] = s5
let settled = 5
let inside = 1
let k = 4
while k ge 0
  if abs(sample[k] - s5) gt 0.0015
    let inside = 0
  end
  if inside
    let settled = k
  end
  let k = k - 1
end
let settle_ns = (edge[settled] - trelease) * 1e9
echo "settle_ns = $&settle_ns"
.endc

.end
