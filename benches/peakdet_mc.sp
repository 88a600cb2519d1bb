peak detector trip under mismatch, one detector at two swings
* ------------------------------------------------------------------------------
* peakdet_mc.sp    Detector trip amplitude of one mismatch sample
* ------------------------------------------------------------------------------

.param fdco  = 4g
.param vcm   = 0.6
.param rsrc  = 70
.param swing = 0.6

* ------------------------------------------------------------------------------
* Supply, reset and comparator clock
* ------------------------------------------------------------------------------

vsup   vdda   0      {vdd}
vrst   rstsrc 0      pwl(0 0 10n 0 10.03n {vdd})
xrst   rst    rstsrc vdda   0      sg13g2_inv_1
vck    cksrc  0      pulse(0 {vdd} 2n 30p 30p 3.97n 8n)
xckb   ckb    cksrc  vdda   0      sg13g2_inv_1
xckd   ck     ckb    vdda   0      sg13g2_inv_1
vlow   lowsrc 0      {vdd}
xlow   low    lowsrc vdda   0      sg13g2_inv_1

* ------------------------------------------------------------------------------
* Tank drive, detector and its comparator
* ------------------------------------------------------------------------------

* swing is the differential peak as a share of VDD
vp     sp     0      sin({vcm} {swing*vdd/2} {fdco})
vn     sn     0      sin({vcm} {-swing*vdd/2} {fdco})
rp     sp     inp    {rsrc}
rn     sn     inn    {rsrc}
xpd    inp    inn    vpk    vref   rst    low    vdda   0      peakdet
xcmp   vpk    vref   ck     cmp    vdda   0      comparator
xld    cmpb   cmp    vdda   0      sg13g2_inv_1

.option method=trap

.control
set num_threads=1

* target swing, then 4 % above it with the same mismatch. The first run's
* measures stay in its own plot, tran1.
tran 5p 82n 0 5p
let diff = v(vpk) - v(vref)
meas tran dv_target avg diff from=74n to=82n
meas tran dv_prev avg diff from=66n to=74n

alterparam swing = 0.624
reset
tran 5p 82n 0 5p
let diff = v(vpk) - v(vref)
meas tran dv_high avg diff from=74n to=82n
let target = 0.6 * mean(v(vdda))
let dv_target = tran1.dv_target
let dv_prev = tran1.dv_prev

* every figure is a share of the target swing
let slope = (dv_high - dv_target) / (0.04 * target)
let vdiff_target_mv = dv_target * 1e3
let end_slope_mv_per_ns = (dv_target - dv_prev) * 1e3 / 8
let detector_slope = slope
let detector_trip_pct = -dv_target / slope / target * 100
echo "target_v = $&target"
echo "end_slope_mv_per_ns = $&end_slope_mv_per_ns"
echo "vdiff_target_mv = $&vdiff_target_mv"
echo "detector_slope = $&detector_slope"
echo "detector_trip_pct = $&detector_trip_pct"
.endc

.end
