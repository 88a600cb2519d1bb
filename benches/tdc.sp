Osarq TDC transfer, zero, period and register read timing
* ------------------------------------------------------------------------------
* tdc.sp    TDC transfer, zero, period and read timing
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tref   = 8n
.param tedge  = 1n
.param nfirst = 4
.param nsweep = 24
.param ncyc   = {nfirst + nsweep + 1}
.param x0     = -230p
.param dx     = 20p
.param dckr   = {500p / (ncyc - 1)}

* FBR runs dx slower than REF, so the REF lead grows by dx each cycle and
* reaches x0 at the first sweep cycle. CKR walks from 0 to 500 ps after REF.

* ------------------------------------------------------------------------------
* Supplies and drivers
* ------------------------------------------------------------------------------

vdd    vddd     0        {vdd}

vref   ref_src  0        pulse({vdd} 0 {tedge} 30p 30p {tref/2} {tref})
vfbr   fbr_src  0        pulse({vdd} 0 {tedge + x0 - nfirst*dx} 30p 30p {tref/2} {tref + dx})
vfbr2  fbr2_src 0        pulse({vdd} 0 {tedge + x0 - nfirst*dx + 250p} 30p 30p {tref/2} {tref + dx})
vckr   ckr_src  0        pulse({vdd} 0 {tedge} 30p 30p {tref/2} {tref + dckr})

xdref  ref      ref_src  vddd 0 sg13g2_inv_2
xdfbr  fbr      fbr_src  vddd 0 sg13g2_inv_2
xdfbr2 fbr2     fbr2_src vddd 0 sg13g2_inv_2
xdckr  ckr      ckr_src  vddd 0 sg13g2_inv_2

* controls, inverted at the source; each changes 2 ns before a cycle ends
* cycle 0 sel=1, 1 sel=2, 2 sel=3, 3 sel=1 with dither=3, then sel=0
vsel1  sel1_src 0        pwl(0 {vdd} {tref-2n} {vdd} {tref-1.97n} 0 {3*tref-2n} 0 {3*tref-1.97n} {vdd})
vsel0  sel0_src 0        pwl(0 0 {tref-2n} 0 {tref-1.97n} {vdd} {2*tref-2n} {vdd} {2*tref-1.97n} 0
+                            {4*tref-2n} 0 {4*tref-1.97n} {vdd})
vdith  dith_src 0        pwl(0 {vdd} {3*tref-2n} {vdd} {3*tref-1.97n} 0 {4*tref-2n} 0 {4*tref-1.97n} {vdd})
vclr   clr_src  0        pwl(0 0 0.3n 0 0.33n {vdd})

xdsel1 sel1     sel1_src vddd 0 sg13g2_inv_1
xdsel0 sel0     sel0_src vddd 0 sg13g2_inv_1
xddit1 dither1  dith_src vddd 0 sg13g2_inv_1
xddit0 dither0  dith_src vddd 0 sg13g2_inv_1
xdclr  clr      clr_src  vddd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* TDC and loads
* ------------------------------------------------------------------------------

xtdc ref fbr fbr2 sel1 sel0 dither1 dither0 clr
+ w39 w38 w37 w36 w35 w34 w33 w32 w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20
+ w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ sign done vddd 0 tdc

* Each output sees a logic flop D pin and 50 um of route (estimated wire load).
cw39 w39 0 4f
cw38 w38 0 4f
cw37 w37 0 4f
cw36 w36 0 4f
cw35 w35 0 4f
cw34 w34 0 4f
cw33 w33 0 4f
cw32 w32 0 4f
cw31 w31 0 4f
cw30 w30 0 4f
cw29 w29 0 4f
cw28 w28 0 4f
cw27 w27 0 4f
cw26 w26 0 4f
cw25 w25 0 4f
cw24 w24 0 4f
cw23 w23 0 4f
cw22 w22 0 4f
cw21 w21 0 4f
cw20 w20 0 4f
cw19 w19 0 4f
cw18 w18 0 4f
cw17 w17 0 4f
cw16 w16 0 4f
cw15 w15 0 4f
cw14 w14 0 4f
cw13 w13 0 4f
cw12 w12 0 4f
cw11 w11 0 4f
cw10 w10 0 4f
cw9  w9  0 4f
cw8  w8  0 4f
cw7  w7  0 4f
cw6  w6  0 4f
cw5  w5  0 4f
cw4  w4  0 4f
cw3  w3  0 4f
cw2  w2  0 4f
cw1  w1  0 4f
cw0  w0  0 4f
csign sign 0 4f
cdone done 0 4f

.option method=trap
.tran 20p {ncyc*tref} 0 20p

.control
set num_threads=1
run
* ------------------------------------------------------------------------------
* Word probes
* ------------------------------------------------------------------------------

* Registered word: thermometer count, index-weighted signature (a bubble moves it
* off count*(count+1)/2), sign and the number of bits between 30 and 70 % of the
* supply. Arbiter decisions are probed at the register data nodes.
let half      = v(vddd)[0]/2
let reg_count = 0 * v(w0)
let reg_sig   = 0 * v(w0)
let reg_sign  = v(sign) gt half
let reg_bad   = (v(sign) gt 0.6*half) * (v(sign) lt 1.4*half)
let arb_count = 0 * v(w0)
let arb_sig   = 0 * v(w0)
let arb_sign  = v(xtdc.arb_start0) lt half
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let bit = v(w$k) gt half
  let reg_count = reg_count + bit
  let reg_sig = reg_sig + ($k + 1) * bit
  let reg_bad = reg_bad + (v(w$k) gt 0.6*half) * (v(w$k) lt 1.4*half)
end
foreach k 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31 33 35 37 39
  let bit = v(xtdc.arb_stop$k) lt half
  let arb_count = arb_count + bit
  let arb_sig = arb_sig + $k * bit
end
foreach k 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32 34 36 38 40
  let bit = v(xtdc.arb_start$k) lt half
  let arb_count = arb_count + bit
  let arb_sig = arb_sig + $k * bit
end

* ------------------------------------------------------------------------------
* Per-cycle edges and words
* ------------------------------------------------------------------------------

let nmax   = 64
let xin    = vector(nmax)
let conv   = vector(nmax)
let acount = vector(nmax)
let asig   = vector(nmax)
let asign  = vector(nmax)
let rword  = vector(nmax)
let skew   = vector(nmax)
let errors = 0
let bubbles = 0
let k      = 0
let more   = 1

* cycle count from the REF period and the end of the run, so no measure is
* expected to fail
meas tran t_first when v(ref)=half rise=1
meas tran t_second when v(ref)=half rise=2
let tend = time[length(time) - 1]
let ncyc = floor((tend - t_first) / (t_second - t_first)) + 1

while k < ncyc and more > 0
  let kk = k + 1
  let t_ref = -1
  meas tran t_ref when v(ref)=half rise=$&kk
  if t_ref < 0
    echo "cycle $&k: no REF edge"
    let errors = errors + 1
    let more = 0
  else
    let t_fbr = -1
    let t_done = -1
    let t_late = -1
    let t_ckr = -1
    let t_sclk = -1
    let t_pclk = -1
    meas tran t_fbr when v(fbr)=half rise=$&kk
    meas tran t_done when v(done)=half rise=$&kk
    meas tran t_late when v(xtdc.done_late)=half rise=$&kk
    meas tran t_ckr when v(ckr)=half rise=$&kk
    meas tran t_sclk when v(xtdc.start_clk)=half rise=$&kk
    meas tran t_pclk when v(xtdc.stop_clk)=half rise=$&kk
    if t_fbr < 0 or t_done < 0 or t_late < 0 or t_ckr < 0 or t_sclk < 0 or t_pclk < 0
      echo "cycle $&k: an edge is missing"
      let errors = errors + 1
      let more = 0
    else
      let xin[k] = t_fbr - t_ref
      let conv[k] = t_done - t_ref
      let skew[k] = t_pclk - t_sclk
      meas tran a_count find arb_count at=$&t_late
      meas tran a_sig find arb_sig at=$&t_late
      meas tran a_sign find arb_sign at=$&t_late
      let acount[k] = a_count
      let asig[k] = a_sig
      let asign[k] = a_sign

      * CKR of this cycle reads the previous conversion: at the edge, 100 ps
      * before it and 50 ps after it
      if k > 0
        let kp = k - 1
        let expect_count = acount[kp]
        let expect_sig = asig[kp]
        let expect_sign = asign[kp]
        let bad = 0
        let t_read = t_ckr - 100p
        let pass = 0
        while pass < 3
          meas tran r_count find reg_count at=$&t_read
          meas tran r_sig find reg_sig at=$&t_read
          meas tran r_bad find reg_bad at=$&t_read
          meas tran r_sign find reg_sign at=$&t_read
          if abs(r_count - expect_count) > 0.5 or abs(r_sig - expect_sig) > 0.5 or r_bad > 0.5
            let bad = 1
          end
          if abs(r_sign - expect_sign) > 0.5
            let bad = 1
          end
          if pass = 0
            let t_read = t_ckr
          else
            let t_read = t_ckr + 50p
          end
          let pass = pass + 1
        end
        meas tran r_count find reg_count at=$&t_ckr
        let rword[kp] = r_count
        if bad > 0
          echo "cycle $&k: read $&r_count, conversion $&expect_count"
        end
        let errors = errors + bad
      end

      * bubbles in the conversion itself are counted apart from read errors
      if abs(a_sig - a_count * (a_count + 1) / 2) > 0.5
        echo "cycle $&k: conversion $&a_count has a bubble"
        let bubbles = bubbles + 1
      end
      let k = k + 1
    end
  end
end

* ------------------------------------------------------------------------------
* Transfer fit over the sweep cycles
* ------------------------------------------------------------------------------

* cycle 0 sel=1, 1 sel=2, 2 sel=3, 3 sel=1 with dither=3; the last cycle is read by nobody
let first = 4
let nfit = ncyc - first - 1
let xs = vector(nfit)
let ws = vector(nfit)
let cs = vector(nfit)
let i = 0
while i < nfit
  let j = i + first
  let xs[i] = xin[j]
  let ws[i] = rword[j]
  let cs[i] = conv[j]
  let i = i + 1
end

let nstages = 40
let unsat = (ws gt 0.5) * (ws lt (nstages - 0.5))
let nun = mean(unsat) * nfit
let xm = mean(unsat * xs) / mean(unsat)
let wm = mean(unsat * ws) / mean(unsat)
let sxy = mean(unsat * (xs - xm) * (ws - wm))
let sxx = mean(unsat * (xs - xm) * (xs - xm))
let step = sxx / sxy
let inl = unsat * abs(ws - wm - (xs - xm) / step)
let wmin = vecmin(ws)
let wmax = vecmax(ws)

* ------------------------------------------------------------------------------
* Stage steps in cycle 0, for the DNL
* ------------------------------------------------------------------------------

* The steps come from the 50 % crossings of both lines in one conversion, so
* they leave out arbiter offsets. The fit residual of the sweep gives the INL.

let steps = vector(nstages)
let t_prev_s = -1
let t_prev_f = -1
meas tran t_prev_s when v(xtdc.start0)=half cross=1
meas tran t_prev_f when v(xtdc.stop0)=half cross=1
let j = 1
while j <= nstages
  let t_s = -1
  let t_f = -1
  meas tran t_s when v(xtdc.start$&j)=half cross=1
  meas tran t_f when v(xtdc.stop$&j)=half cross=1
  if t_s < 0 or t_f < 0
    echo "stage $&j: no edge in cycle 0"
    let errors = errors + 1
  end
  let jm = j - 1
  let steps[jm] = (t_s - t_prev_s) - (t_f - t_prev_f)
  let t_prev_s = t_s
  let t_prev_f = t_f
  let j = j + 1
end
let dnl = abs(steps / mean(steps) - 1)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let step_ps = step * 1e12
let span_ps = (nstages - 1) * step_ps
let zero_lsb = rword[0]
* FBR2 comes one period after FBR, so sel=3 reads lower than sel=2
let period_lsb = rword[1] - rword[2]
let dither_lsb = (skew[0] - skew[3]) / step
let dnl_max_lsb = vecmax(dnl)
let inl_max_lsb = vecmax(inl)
let conv_ns = vecmax(cs) * 1e9
let read_errors = errors

echo "step_ps = $&step_ps"
if wmin < 0.5 and wmax > (nstages - 0.5) and nun > 8
  echo "span_ps = $&span_ps"
else
  echo "span_ps not printed: the sweep did not reach both ends"
end
echo "zero_lsb = $&zero_lsb"
echo "period_lsb = $&period_lsb"
echo "dither_lsb = $&dither_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "bubbles = $&bubbles"
echo "conv_ns = $&conv_ns"
echo "read_errors = $&read_errors"
.endc

.end
