Osarq TDC readings with FBR slipping later each cycle
* ------------------------------------------------------------------------------
* tdc_slip.sp    TDC side of large lags, FBR slipping later
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tref  = 8n
.param tedge = 1n
.param lag0  = 1n
.param slip  = 250p
.param ncyc  = 22
.param tread = 500p
.param tstop = {ncyc*tref + tedge + 1n}

* FBR lags REF by lag0 in cycle 0 and by slip more in each cycle after, up to
* 6.25 ns. Each reading is the register as the logic's next CKR edge sees it,
* tread after the following REF edge.

* ------------------------------------------------------------------------------
* Supplies and drivers
* ------------------------------------------------------------------------------

vdd    vddd     0        {vdd}

vref   ref_src  0        pulse({vdd} 0 {tedge} 30p 30p {tref/2} {tref})
vfbr   fbr_src  0        pulse({vdd} 0 {tedge + lag0} 30p 30p {tref/2} {tref + slip})
vfbr2  fbr2_src 0        {vdd}
vsel   sel_src  0        {vdd}
vdith  dith_src 0        {vdd}
vclr   clr_src  0        pwl(0 0 0.3n 0 0.33n {vdd})

xdref  ref      ref_src  vddd 0 sg13g2_inv_2
xdfbr  fbr      fbr_src  vddd 0 sg13g2_inv_2
xdfbr2 fbr2     fbr2_src vddd 0 sg13g2_inv_2
xdsel1 sel1     sel_src  vddd 0 sg13g2_inv_1
xdsel0 sel0     sel_src  vddd 0 sg13g2_inv_1
xddit1 dither1  dith_src vddd 0 sg13g2_inv_1
xddit0 dither0  dith_src vddd 0 sg13g2_inv_1
xdclr  clr      clr_src  vddd 0 sg13g2_inv_1

* wire loads of the top level
cwref  ref      0        8f
cwfbr  fbr      0        8f
cwfbr2 fbr2     0        8f

* ------------------------------------------------------------------------------
* TDC and loads
* ------------------------------------------------------------------------------

xtdc ref fbr fbr2 sel1 sel0 dither1 dither0 clr
+ w39 w38 w37 w36 w35 w34 w33 w32 w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20
+ w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+ sign done vddd 0 tdc

* a logic flop D pin and its route on each output
cw39 w39 0 5f
cw38 w38 0 5f
cw37 w37 0 5f
cw36 w36 0 5f
cw35 w35 0 5f
cw34 w34 0 5f
cw33 w33 0 5f
cw32 w32 0 5f
cw31 w31 0 5f
cw30 w30 0 5f
cw29 w29 0 5f
cw28 w28 0 5f
cw27 w27 0 5f
cw26 w26 0 5f
cw25 w25 0 5f
cw24 w24 0 5f
cw23 w23 0 5f
cw22 w22 0 5f
cw21 w21 0 5f
cw20 w20 0 5f
cw19 w19 0 5f
cw18 w18 0 5f
cw17 w17 0 5f
cw16 w16 0 5f
cw15 w15 0 5f
cw14 w14 0 5f
cw13 w13 0 5f
cw12 w12 0 5f
cw11 w11 0 5f
cw10 w10 0 5f
cw9  w9  0 5f
cw8  w8  0 5f
cw7  w7  0 5f
cw6  w6  0 5f
cw5  w5  0 5f
cw4  w4  0 5f
cw3  w3  0 5f
cw2  w2  0 5f
cw1  w1  0 5f
cw0  w0  0 5f
csign sign 0 5f
cdone done 0 5f

.option method=trap
.tran 20p {tstop} 0 20p

.control
set num_threads=1

save v(vddd) v(ref) v(fbr) v(sign) v(done) v(xtdc.reset_n)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  save v(w$k)
end

run

* ------------------------------------------------------------------------------
* Readings
* ------------------------------------------------------------------------------

let half  = v(vddd)[0]/2
let ones  = 0 * v(w0)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
  let ones = ones + (v(w$k) gt half)
end
let late  = v(sign) gt half

* Every lag here lies far beyond the span, so a saturated word must carry the
* late sign. A word inside the span is counted apart: the register loads
* asynchronously, and where its load meets the read the word is part old and
* part new.
let nread      = 22
let tread      = 500p
let wrong_side = 0
let zero_words = 0
let unsaturated = 0
let missing    = 0
let k = 0
while k < nread
  let kk = k + 1
  let kn = k + 2
  let t_ref  = -1
  let t_next = -1
  let t_fbr  = -1
  meas tran t_ref when v(ref)=half rise=$&kk
  meas tran t_next when v(ref)=half rise=$&kn
  meas tran t_fbr when v(fbr)=half rise=$&kk
  if t_ref < 0 or t_next < 0 or t_fbr < 0
    echo "cycle $&k: an edge is missing"
    let missing = missing + 1
  else
    let t_read = t_next + tread
    meas tran r_ones find ones at=$&t_read
    meas tran r_late find late at=$&t_read
    let lag_ps = (t_fbr - t_ref) * 1e12
    let saturated = (r_ones lt 0.5) + (r_ones gt 39.5)
    if saturated gt 0.5 and r_late lt 0.5
      let wrong_side = wrong_side + 1
    end
    if saturated lt 0.5
      let unsaturated = unsaturated + 1
    end
    if r_ones lt 0.5
      let zero_words = zero_words + 1
    end
    echo "cycle $&k: lag $&lag_ps ps, ones $&r_ones, sign $&r_late"
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Conversion timing in cycle 0
* ------------------------------------------------------------------------------

* Times after the FBR pin edge, which is the later edge there: the load strobe,
* and the release of the line flops' reset, before which any new edge is lost.
meas tran t_fbr0 when v(fbr)=half rise=1
meas tran t_done0 when v(done)=half rise=1
meas tran t_rearm0 when v(xtdc.reset_n)=half rise=2
let done_ns  = (t_done0 - t_fbr0) * 1e9
let rearm_ns = (t_rearm0 - t_fbr0) * 1e9

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if missing > 0
  echo "wrong_side not printed: $&missing cycles have no edges"
else
  echo "wrong_side = $&wrong_side"
end
echo "zero_words = $&zero_words"
echo "unsaturated = $&unsaturated"
echo "done_ns = $&done_ns"
echo "rearm_ns = $&rearm_ns"
.endc

.end
