Osarq TDC transfer, lock-point bins, zero, period and register read timing
* ------------------------------------------------------------------------------
* tdc.sp    TDC transfer, lock bins, period and read timing
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tref   = 8n
.param tedge  = 1n
.param nfirst = 5
.param nsweep = 16
.param nfine  = 31
.param kfine  = {nfirst + nsweep}
.param ncyc   = {kfine + nfine + 1}
.param x0     = -250p
.param dx     = 35p
.param xf0    = -30p
.param dxf    = 2p
.param dckr   = {500p / nsweep}
.param tckrf  = 250p
.param tswap  = {kfine*tref - 2n}
.param tstop  = {(ncyc - 1)*tref + tedge + 1n}

* Coarse sweep: FBR runs dx slower than REF, so the REF lead grows by dx each
* cycle and reaches x0 at the first sweep cycle, while CKR walks from 0 to
* 500 ps after REF. Fine sweep: from cycle kfine a second pair of sources
* steps the REF lead by dxf from xf0 with CKR held tckrf after REF. The swap comes
* 2 ns before a cycle, while every source is high.
* The last cycle only reads the conversion before it, so the run ends 1 ns after
* its REF edge.

* ------------------------------------------------------------------------------
* Supplies and drivers
* ------------------------------------------------------------------------------

vdd    vddd     0        {vdd}

vref   ref_src  0        pulse({vdd} 0 {tedge} 30p 30p {tref/2} {tref})
vfbrc  fbrc_src 0        pulse({vdd} 0 {tedge + x0 - nfirst*dx} 30p 30p {tref/2} {tref + dx})
vfbrf  fbrf_src 0        pulse({vdd} 0 {tedge + xf0 - kfine*dxf} 30p 30p {tref/2} {tref + dxf})
vfbr2  fbr2_src 0        pulse({vdd} 0 {tedge + x0 - nfirst*dx + 250p} 30p 30p {tref/2} {tref + dx})
vckrc  ckrc_src 0        pulse({vdd} 0 {tedge - nfirst*dckr} 30p 30p {tref/2} {tref + dckr})
vckrf  ckrf_src 0        pulse({vdd} 0 {tedge + tckrf} 30p 30p {tref/2} {tref})

* source swap, ahead of the drivers
* The swap is made in the stimulus, because the idle input of a multiplexer
* cell pulled the FBR edge by several ps wherever the two edges came close.
bfbr   fbr_src  0        v = time < {tswap} ? v(fbrc_src) : v(fbrf_src)
bckr   ckr_src  0        v = time < {tswap} ? v(ckrc_src) : v(ckrf_src)

xdref  ref      ref_src  vddd 0 sg13g2_inv_2
xdfbr  fbr      fbr_src  vddd 0 sg13g2_inv_2
xdfbr2 fbr2     fbr2_src vddd 0 sg13g2_inv_2
xdckr  ckr      ckr_src  vddd 0 sg13g2_inv_2

* controls, inverted at the source; each changes 2 ns before a cycle ends
* cycles 0 and 1 sel=1, 2 sel=2, 3 sel=3, 4 sel=1 with dither=3, then sel=0
* Cycle 0 starts from the operating point and its stop path runs about 7 ps
* slow at ss_hot, so its reading is not used.
vsel1  sel1_src 0        pwl(0 {vdd} {2*tref-2n} {vdd} {2*tref-1.97n} 0 {4*tref-2n} 0 {4*tref-1.97n} {vdd})
vsel0  sel0_src 0        pwl(0 0 {2*tref-2n} 0 {2*tref-1.97n} {vdd} {3*tref-2n} {vdd} {3*tref-1.97n} 0
+                            {5*tref-2n} 0 {5*tref-1.97n} {vdd})
vdith  dith_src 0        pwl(0 {vdd} {4*tref-2n} {vdd} {4*tref-1.97n} 0 {5*tref-2n} 0 {5*tref-1.97n} {vdd})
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

* A 50 ps maximum step moved the codes by several steps, so it stays at 20 ps.
.option method=trap
.tran 20p {tstop} 0 20p

.control
set num_threads=1

* saved nodes
* Only the nodes read below are kept, which holds the run near 50 MB instead of
* about 850 MB.
save v(vddd) v(ref) v(fbr) v(fbr2) v(ckr) v(done) v(sign) v(xtdc.done_late)
save v(xtdc.start_clk) v(xtdc.stop_clk) v(xtdc.sign_late) v(xtdc.start0) v(xtdc.stop0)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  save v(w$k)
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  save v(xtdc.arb$k) v(xtdc.start$k) v(xtdc.stop$k)
end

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
let arb_sign  = v(xtdc.sign_late) gt half
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let bit = v(w$k) gt half
  let reg_count = reg_count + bit
  let reg_sig = reg_sig + ($k + 1) * bit
  let reg_bad = reg_bad + (v(w$k) gt 0.6*half) * (v(w$k) lt 1.4*half)
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let bit = v(xtdc.arb$k) lt half
  let arb_count = arb_count + bit
  let arb_sig = arb_sig + $k * bit
end

* ------------------------------------------------------------------------------
* Per-cycle edges and words
* ------------------------------------------------------------------------------

let nmax   = 80
let xin    = vector(nmax)
let conv   = vector(nmax)
let acount = vector(nmax)
let asig   = vector(nmax)
let asign  = vector(nmax)
let rword  = vector(nmax)
let rsign  = vector(nmax)
let skew   = vector(nmax)
let bubbly = 0 * vector(nmax)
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
  let t_ckr = -1
  meas tran t_ref when v(ref)=half rise=$&kk
  meas tran t_ckr when v(ckr)=half rise=$&kk
  if t_ref < 0 or t_ckr < 0
    echo "cycle $&k: no REF or CKR edge"
    let errors = errors + 1
    let more = 0
  else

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
      meas tran r_sign find reg_sign at=$&t_ckr
      let rword[kp] = r_count
      let rsign[kp] = r_sign
      if bad > 0
        echo "cycle $&k: read $&r_count, conversion $&expect_count"
      end
      let errors = errors + bad
    end

    * conversion, in every cycle but the last
    if k < ncyc - 1
      let t_fbr = -1
      let t_done = -1
      let t_late = -1
      let t_sclk = -1
      let t_pclk = -1
      meas tran t_fbr when v(fbr)=half rise=$&kk
      meas tran t_done when v(done)=half rise=$&kk
      meas tran t_late when v(xtdc.done_late)=half rise=$&kk
      meas tran t_sclk when v(xtdc.start_clk)=half rise=$&kk
      meas tran t_pclk when v(xtdc.stop_clk)=half rise=$&kk
      if t_fbr < 0 or t_done < 0 or t_late < 0 or t_sclk < 0 or t_pclk < 0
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

        * bubbles in the conversion itself are counted apart from read errors
        if abs(a_sig - a_count * (a_count + 1) / 2) > 0.5
          echo "cycle $&k: conversion $&a_count has a bubble"
          let bubbles = bubbles + 1
          let bubbly[k] = 1
        end
      end
    end
    let k = k + 1
  end
end

* ------------------------------------------------------------------------------
* Transfer fit over the coarse sweep
* ------------------------------------------------------------------------------

* cycles 0 to 4 read the zero, the period and the dither
let first = 5
let nfit = 16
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

* A saturated word takes its side from the sign, so an all-zeros word must
* read early and an all-ones word late.
let sat_sign_errors = 0
let i = 0
while i < nfit
  let j = i + first
  if (rword[j] lt 0.5 and rsign[j] gt 0.5) or (rword[j] gt (nstages - 0.5) and rsign[j] lt 0.5)
    let sat_sign_errors = sat_sign_errors + 1
  end
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Bins across the lock point
* ------------------------------------------------------------------------------

* A bin is the count of fine cycles that read one code, times dxf. Only codes
* with a neighbour code on both sides are whole, and a code skipped between
* them is a bin of zero.
let firstf = first + nfit
let nf = 31
let dxf = 2p
let xf = vector(nf)
let wf = vector(nf)
let lock_bubbles = 0
let lock_reversals = 0
let lock_step_err = 0
let i = 0
while i < nf
  let j = i + firstf
  let xf[i] = xin[j]
  let wf[i] = rword[j]
  let lock_bubbles = lock_bubbles + bubbly[j]
  if i > 0
    let ip = i - 1
    if wf[i] < wf[ip] - 0.5
      let lock_reversals = lock_reversals + 1
    end
    let err = abs(xf[i] - xf[ip] - dxf)
    let lock_step_err = lock_step_err * (lock_step_err ge err) + err * (err gt lock_step_err)
  end
  let i = i + 1
end
let fmin = vecmin(wf)
let fmax = vecmax(wf)
let zero_hits = mean(abs(wf - rword[1]) lt 0.5)
if zero_hits > 0
  let lock_x = mean((abs(wf - rword[1]) lt 0.5) * xf) / zero_hits
else
  let lock_x = 1
end
let bin_max = 0
let bin_min = 1
let nbins = 0
let c = fmin + 1
while c < fmax - 0.5
  let width = mean(abs(wf - c) lt 0.5) * nf * dxf
  let bin_max = bin_max * (bin_max ge width) + width * (width gt bin_max)
  let bin_min = bin_min * (bin_min le width) + width * (width lt bin_min)
  let nbins = nbins + 1
  let c = c + 1
end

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
let zero_lsb = rword[1]
* FBR2 comes one period after FBR, so sel=3 reads lower than sel=2
let sel2_word = rword[2]
let sel3_word = rword[3]
let period_lsb = sel2_word - sel3_word
let ends = vector(4)
let ends[0] = sel2_word
let ends[1] = nstages - sel2_word
let ends[2] = sel3_word
let ends[3] = nstages - sel3_word
let period_end_margin_lsb = vecmin(ends)
* FBR2 lag at the pins in the sel=3 cycle, which P reads
let t_lag_a = -1
let t_lag_b = -1
meas tran t_lag_a when v(fbr)=half rise=4
meas tran t_lag_b when v(fbr2)=half rise=4
let fbr2_lag = t_lag_b - t_lag_a
let dither_lsb = (skew[1] - skew[4]) / step
let dnl_max_lsb = vecmax(dnl)
let inl_max_lsb = vecmax(inl)
let conv_ns = vecmax(cs) * 1e9
let read_errors = errors
let lock_bin_max_ps = bin_max * 1e12
let lock_bin_min_ps = bin_min * 1e12
let fbr2_lag_ps = fbr2_lag * 1e12

echo "step_ps = $&step_ps"
if wmin < 0.5 and wmax > (nstages - 0.5) and nun > 8
  echo "span_ps = $&span_ps"
else
  echo "span_ps not printed: the sweep did not reach both ends"
end
echo "zero_lsb = $&zero_lsb"
echo "sel2_word = $&sel2_word"
echo "sel3_word = $&sel3_word"
echo "period_lsb = $&period_lsb"
echo "period_end_margin_lsb = $&period_end_margin_lsb"
if t_lag_a > 0 and t_lag_b > 0
  echo "fbr2_lag_ps = $&fbr2_lag_ps"
else
  echo "fbr2_lag_ps not printed: an edge is missing"
end
echo "dither_lsb = $&dither_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "bubbles = $&bubbles"
echo "conv_ns = $&conv_ns"
echo "read_errors = $&read_errors"
echo "sat_sign_errors = $&sat_sign_errors"
* The crossing interpolation moves each increment by up to about 1 ps.
if nbins > 2 and lock_step_err < 1.5p and xf[0] < -25p and xf[nf-1] > 25p
  echo "lock_bin_max_ps = $&lock_bin_max_ps"
  echo "lock_bin_min_ps = $&lock_bin_min_ps"
  if zero_hits > 0
    let lock_x_ps = lock_x * 1e12
    echo "lock_x_ps = $&lock_x_ps"
  else
    echo "lock_x_ps not printed: no fine cycle read the zero"
  end
else
  echo "lock bins not printed: the fine sweep did not hold three whole codes at 2 ps steps"
end
echo "lock_bubbles = $&lock_bubbles"
echo "lock_reversals = $&lock_reversals"
.endc

.end
