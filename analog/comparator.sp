* ------------------------------------------------------------------------------
* comparator.sp    Preamp, StrongARM latch and NOR SR latch
* ------------------------------------------------------------------------------

.subckt comparator inp inn clk out vdda vss

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* three inversions, so clkb is low and the latch evaluates while clk is high
xick1 ck1   clk   vdda vss sg13g2_inv_1
xick2 ck2   ck1   vdda vss sg13g2_inv_2
xick3 clkb  ck2   vdda vss sg13g2_inv_4

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* PMOS pair because the detector outputs sit at 0.45 to 0.55 V. The
* preamp keeps the latch's kickback off the detector hold nodes. Without
* it the hold nodes jumped 80 mV every clock edge and the trip moved 2.5 %.
* Tail and loads are all rppd, so the output common mode (about 0.35 V)
* follows only the supply and the pair's vsg. The pair runs at 0.5 A/m,
* gm/ID about 18 in the tt gm/ID table, for a gain of about 6.
xrpt  vdda  ptail vss  rppd w=0.5u l=29u
* w x l = 12 um2 gives a pair sigma of 0.9 mV from the kit's pmos delvto.
* The detector slope is only 0.34 V/V, so the 2 % amplitude budget leaves
* about 1.6 mV of comparator sigma.
xmp1  a1    inp   ptail vdda sg13_lv_pmos w=16u  l=0.75u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xmp2  a2    inn   ptail vdda sg13_lv_pmos w=16u  l=0.75u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xrl1  a1    vss   vss  rppd w=0.5u l=77u
xrl2  a2    vss   vss  rppd w=0.5u l=77u

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

xmt   tail  clkb  vdda  vdda sg13_lv_pmos w=10u  l=0.13u ng=2 ad=1.9p  as=3.4p  pd=10.76u ps=21.36u

* a2 rises with inp, so xm1 takes a2 and o2 wins when inp is above inn.
* l = 0.5 um on every latch device because an 8-seed run with l = 0.25 um
* gave 1.74 mV of input sigma, well above the preamp pair's own 0.9 mV.
xm1   x1    a2    tail  vdda sg13_lv_pmos w=8u   l=0.5u  ng=2 ad=1.52p as=2.72p pd=8.76u  ps=17.36u
xm2   x2    a1    tail  vdda sg13_lv_pmos w=8u   l=0.5u  ng=2 ad=1.52p as=2.72p pd=8.76u  ps=17.36u

* cross-coupled pair
xm3   o1    o2    x1    vdda sg13_lv_pmos w=4u   l=0.5u       ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xm4   o2    o1    x2    vdda sg13_lv_pmos w=4u   l=0.5u       ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xm5   o1    o2    vss   vss  sg13_lv_nmos w=4u   l=0.5u       ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xm6   o2    o1    vss   vss  sg13_lv_nmos w=4u   l=0.5u       ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* reset to vss while clk is low
xr1   o1    clkb  vss   vss  sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xr2   o2    clkb  vss   vss  sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xr3   x1    clkb  vss   vss  sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xr4   x2    clkb  vss   vss  sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------------
* SR latch and output
* ------------------------------------------------------------------------------

xnr1  q     o1    qb    vdda vss sg13g2_nor2_1
xnr2  qb    o2    q     vdda vss sg13g2_nor2_1
xob   out   q     vdda  vss  sg13g2_buf_1
* matches the load on q
xqd   qd    qb    vdda  vss  sg13g2_buf_1

.ends comparator
