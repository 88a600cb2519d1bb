bias unit current and start-up
* ------------------------------------------------------------------------------
* bias.sp    Bias unit current, vbn and supply-ramp start-up
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Steady supply and mirror load
* ------------------------------------------------------------------------------

vsup   vdda   0      {vdd}
xdut   vbn    vdda   0      bias
* one CML tail, drain held at mid-supply
xtail  dtail  vbn    0      0      sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vtail  dtail  0      {vdd/2}

* ------------------------------------------------------------------------------
* Supply ramps
* ------------------------------------------------------------------------------

vslow  vslow  0      pwl(0 0 20u {vdd})
xslow  vbslow vslow  0      bias
xtslow dslow  vbslow 0      0      sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vdslow dslow  0      {vdd/2}

vfast  vfast  0      pwl(0 0 1u 0 1.001u {vdd})
xfast  vbfast vfast  0      bias
xtfast dfast  vbfast 0      0      sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vdfast dfast  0      {vdd/2}

* steady supply, core forced into its zero-current state
vhold  vhold  0      {vdd}
xhold  vbhold vhold  0      bias
xthold dhold  vbhold 0      0      sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vdhold dhold  0      {vdd/2}
.ic v(xhold.pg)={vdd} v(xhold.n1)=0 v(xhold.ns)=0 v(vbhold)=0

.option method=trap

.control
set num_threads=1

* steady operating point
op
let ibias_ua = -i(vtail) * 1e6
let vbn_v = v(vbn)
set ibias_op = "$&ibias_ua"
echo "ibias_ua = $&ibias_ua"
echo "vbn_v = $&vbn_v"

* all three start-ups in one run, judged 10 us after the slow ramp ends
tran 2n 30u 0 20n uic
let last = length(time) - 1
let islow_ua = -i(vdslow)[last] * 1e6
let ifast_ua = -i(vdfast)[last] * 1e6
let ihold_ua = -i(vdhold)[last] * 1e6
let target = $ibias_op
let ok = (abs(islow_ua / target - 1) lt 0.2) and (abs(ifast_ua / target - 1) lt 0.2)
* a meas that finds no crossing keeps the preset, which fails the check
let t_held = 1
meas tran t_held when i(vdhold)={-5e-7*target} cross=last
let startup_held_ns = t_held * 1e9
let ok = ok and (abs(ihold_ua / target - 1) lt 0.2) and (startup_held_ns lt 1000)
echo "startup_slow_ua = $&islow_ua"
echo "startup_fast_ua = $&ifast_ua"
echo "startup_held_ua = $&ihold_ua"
echo "startup_held_ns = $&startup_held_ns"
echo "startup_ok = $&ok"
.endc

.end
