Osarq retimer setup and hold sweep and CKR switch
* ------------------------------------------------------------------------------
* retimer.sp    REF sampling margins and glitch-free CKR switch
* ------------------------------------------------------------------------------

.option method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdig     vddd   0  {vdd}
Vbench   vddb   0  {vdd}

* ------------------------------------------------------------------------------
* Clocks, 2 GHz, stopped by run
* ------------------------------------------------------------------------------

* NAND drivers stand in for the converters and let the bench stop the DCO
Vck0     src0     0  pulse(0 {vdd} 0.2n    30p 30p 220p 500p)
Vck180   src180   0  pulse(0 {vdd} 0.45n   30p 30p 220p 500p)
Vck270   src270   0  pulse(0 {vdd} 0.575n  30p 30p 220p 500p)
Vrun     run      0  pwl(0 {vdd} {tref+66n} {vdd} {tref+66n+30p} 0)
Xck0     ck0      src0    run  vddb  0  sg13g2_nand2_2
Xck180   ck180    src180  run  vddb  0  sg13g2_nand2_2
Xck270   ck270    src270  run  vddb  0  sg13g2_nand2_2

* ------------------------------------------------------------------------------
* Divider as FB source
* ------------------------------------------------------------------------------

Vrst     rst_src  0  {vdd}
Xrst     restart  rst_src  vddb  0  sg13g2_inv_1
Xdiv     ck0  restart  fb  vddd  0  tspc_div16

* ------------------------------------------------------------------------------
* REF, edge by edge
* ------------------------------------------------------------------------------

* Edge k of REF sits at tref + 4 ns * k plus its own offset. Cycles 2 to 6 carry
* the sweep, both edges of a cycle with the same offset.
.param tref = 10n
.param o2 = -100p  o3 = -50p  o4 = 0  o5 = 50p  o6 = 100p
Vref     ref_src  0  pwl(
+ 0                  {vdd}
+ {tref}             {vdd}   {tref+30p}             0
+ {tref+4n}          0       {tref+4n+30p}          {vdd}
+ {tref+8n+o2}       {vdd}   {tref+8n+o2+30p}       0
+ {tref+12n+o2}      0       {tref+12n+o2+30p}      {vdd}
+ {tref+16n+o3}      {vdd}   {tref+16n+o3+30p}      0
+ {tref+20n+o3}      0       {tref+20n+o3+30p}      {vdd}
+ {tref+24n+o4}      {vdd}   {tref+24n+o4+30p}      0
+ {tref+28n+o4}      0       {tref+28n+o4+30p}      {vdd}
+ {tref+32n+o5}      {vdd}   {tref+32n+o5+30p}      0
+ {tref+36n+o5}      0       {tref+36n+o5+30p}      {vdd}
+ {tref+40n+o6}      {vdd}   {tref+40n+o6+30p}      0
+ {tref+44n+o6}      0       {tref+44n+o6+30p}      {vdd}
+ {tref+48n}         {vdd}   {tref+48n+30p}         0
+ {tref+52n}         0       {tref+52n+30p}         {vdd}
+ {tref+56n}         {vdd}   {tref+56n+30p}         0
+ {tref+60n}         0       {tref+60n+30p}         {vdd}
+ {tref+64n}         {vdd}   {tref+64n+30p}         0
+ {tref+68n}         0       {tref+68n+30p}         {vdd}
+ {tref+72n}         {vdd}   {tref+72n+30p}         0
+ {tref+76n}         0       {tref+76n+30p}         {vdd}
+ {tref+80n}         {vdd}   {tref+80n+30p}         0
+ {tref+84n}         0       {tref+84n+30p}         {vdd}
+ {tref+88n}         {vdd}   {tref+88n+30p}         0
+ {tref+92n}         0       {tref+92n+30p}         {vdd} )
Xref     ref      ref_src  vddb  0  sg13g2_inv_2

* ------------------------------------------------------------------------------
* CKR select, changed 1 ns after a REF rising edge
* ------------------------------------------------------------------------------

* on in cycle 1, off and on again in cycles 7 and 8, off with the DCO stopped
* in cycle 10
Vsel     sel_src  0  pwl(
+ 0                  {vdd}
+ {tref+1n}          {vdd}   {tref+1n+30p}          0
+ {tref+49n}         0       {tref+49n+30p}         {vdd}
+ {tref+57n}         {vdd}   {tref+57n+30p}         0
+ {tref+73n}         0       {tref+73n+30p}         {vdd} )
Xsel     ckr_sel  sel_src  vddb  0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

Xdut     ref  fb  ck0  ck180  ck270  ckr_sel  ckr  fbr  fbr2  vddd  0  retimer

* logic clock pin and TDC inputs, each with an estimated 100 um route
Xckr_ld  ckr_q   ckr      ckr_d ckr_rb  vddb  0  sg13g2_dfrbpq_1
Vckr_d   ckr_d   0  0
Vckr_rb  ckr_rb  0  {vdd}
Cckr     ckr     0  10f
Xfbr_ld  fbr_l   fbr      vddb  0  sg13g2_inv_2
Cfbr     fbr     0  10f
Xfbr2_ld fbr2_l  fbr2     vddb  0  sg13g2_inv_2
Cfbr2    fbr2    0  10f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Align REF with FBR: a short run finds the first FBR rising edge after 2 ns and the
* REF pin edge, and tref is moved by their difference.
tran 5p 11n 0 10p
let vh = v(vddd)[0] / 2
let t_fbr = -1
let t_ref = -1
meas tran t_fbr when v(fbr)=$&vh rise=1 td=2n
meas tran t_ref when v(ref)=$&vh rise=1
if t_fbr < 0 or t_ref < 0
  echo "error: no FBR or REF edge in the alignment run"
  quit 1
end
let shift = t_fbr - t_ref
if shift > 4n
  let shift = shift - 8n
end
let tref_new = 10n + shift
set tref_value = $&tref_new
alterparam tref = $tref_value
reset

tran 5p 104n 0 10p
let vh = v(vddd)[0] / 2
let tref_run = $tref_value

* REF edges against the sampling edges at the first flop, the least over
* the sweep and over the two edges of the cycle in lock
let setup_min = 1
let hold_min = 1
let lock_setup_min = 1
let lock_hold_min = 1
let edge = 0
while edge < 10
  let tstart = tref_run + 7n + edge * 4n
  let t_d = -1
  let t_ck = -1
  meas tran t_d when v(xdut.ref_n)=$&vh cross=1 td=$&tstart
  meas tran t_ck when v(xdut.ckref_n)=$&vh fall=1 td=$&t_d
  if t_d < 0 or t_ck < t_d
    echo "error: REF edge" $&edge "not found"
    quit 1
  end
  let setup = t_ck - t_d
  let hold = t_d - (t_ck - 500p)
  if setup < setup_min
    let setup_min = setup
  end
  if hold < hold_min
    let hold_min = hold
  end
  if edge eq 4 or edge eq 5
    if setup < lock_setup_min
      let lock_setup_min = setup
    end
    if hold < lock_hold_min
      let lock_hold_min = hold
    end
  end
  let edge = edge + 1
end
let setup_margin_ps = setup_min * 1e12
let hold_margin_ps = hold_min * 1e12
let lock_setup_margin_ps = lock_setup_min * 1e12
let lock_hold_margin_ps = lock_hold_min * 1e12
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "lock_setup_margin_ps = $&lock_setup_margin_ps"
echo "lock_hold_margin_ps = $&lock_hold_margin_ps"

* FB edges against the presampler clock, CK270 falling
let fb_setup_min = 1
let fb_hold_min = 1
let edge = 0
while edge < 10
  let tstart = tref_run + 6n + edge * 4n
  let t_d = -1
  let t_ck = -1
  meas tran t_d when v(xdut.fb_n)=$&vh cross=1 td=$&tstart
  meas tran t_ck when v(xdut.ck270_n)=$&vh rise=1 td=$&t_d
  if t_d < 0 or t_ck < t_d
    echo "error: FB edge" $&edge "not found"
    quit 1
  end
  let setup = t_ck - t_d
  let hold = t_d - (t_ck - 500p)
  if setup < fb_setup_min
    let fb_setup_min = setup
  end
  if hold < fb_hold_min
    let fb_hold_min = hold
  end
  let edge = edge + 1
end
let fb_setup_margin_ps = fb_setup_min * 1e12
let fb_hold_margin_ps = fb_hold_min * 1e12
echo "fb_setup_margin_ps = $&fb_setup_margin_ps"
echo "fb_hold_margin_ps = $&fb_hold_margin_ps"

* FBR2 against FBR, less the CK180 to CK0 spacing at the pins
let t_fbr = -1
let t_fbr2 = -1
let t_ck0 = -1
let t_ck180 = -1
let tstart = tref_run + 20n
meas tran t_fbr when v(fbr)=$&vh rise=1 td=$&tstart
meas tran t_fbr2 when v(fbr2)=$&vh rise=1 td=$&t_fbr
let tstart = t_fbr - 450p
meas tran t_ck0 when v(ck0)=$&vh rise=1 td=$&tstart
meas tran t_ck180 when v(ck180)=$&vh rise=1 td=$&t_ck0
if t_fbr < 0 or t_fbr2 < 0 or t_ck0 < 0 or t_ck180 < 0
  echo "error: FBR, FBR2 or clock edge not found"
  quit 1
end
let fbr_delay_ps = (t_fbr - t_ck0) * 1e12
let period_skew_ps = ((t_fbr2 - t_fbr) - (t_ck180 - t_ck0)) * 1e12
echo "fbr_delay_ps = $&fbr_delay_ps"
echo "period_skew_ps = $&period_skew_ps"

* CKR rising edges while retimed against REF rising edges, cycles 2 to 6
let window_start = tref_run + 6n
let window_stop = tref_run + 46n
let count_ckr = 0
let count_ref = 0
let k = 1
while k < 40
  let t_edge = -1
  meas tran t_edge when v(ckr)=$&vh rise=$&k
  if t_edge < 0
    break
  end
  if t_edge > window_start and t_edge < window_stop
    let count_ckr = count_ckr + 1
  end
  let k = k + 1
end
let k = 1
while k < 40
  let t_edge = -1
  meas tran t_edge when v(ref)=$&vh rise=$&k
  if t_edge < 0
    break
  end
  if t_edge > window_start - 1n and t_edge < window_stop - 1n
    let count_ref = count_ref + 1
  end
  let k = k + 1
end
let ckr_count_error = count_ckr - count_ref
echo "ckr_cycles = $&count_ckr"
echo "ckr_count_error = $&ckr_count_error"

* CKR pulses shorter than 1 ns anywhere in the run, high or low
let glitches = 0
let t_last = 0
let k = 1
while k < 80
  let t_edge = -1
  meas tran t_edge when v(ckr)=$&vh cross=$&k
  if t_edge < 0
    break
  end
  if k > 1 and t_edge - t_last < 1n
    let glitches = glitches + 1
  end
  let t_last = t_edge
  let k = k + 1
end
echo "glitches = $&glitches"

* CKR must follow REF again after the switch with the DCO stopped
let t_ref_last = -1
let t_ckr_last = -1
let tlate = tref_run + 87n
meas tran t_ref_last when v(ref)=$&vh rise=1 td=$&tlate
meas tran t_ckr_last when v(ckr)=$&vh rise=1 td=$&tlate
if t_ref_last < 0 or t_ckr_last < 0
  echo "error: CKR does not follow REF after the DCO stopped"
  quit 1
end
let dead_delay_ps = (t_ckr_last - t_ref_last) * 1e12
echo "dead_ref_to_ckr_ps = $&dead_delay_ps"
.endc

.end
