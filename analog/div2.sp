* ------------------------------------------------------------------------------
* div2.sp    Quadrature CML divide-by-2, master-slave latch loop
* ------------------------------------------------------------------------------

.subckt div2 ckp ckn ip in qp qn vbn vddc vss

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

* The clock is AC-coupled and re-biased near 0.96 V. At the DCO level of
* 0.6 V the clock pair leaves the tail no headroom, and the latches carry a
* quarter of their current and stop dividing.
* 0.86 pF passes 90 % of the clock to the gates at 4 GHz, against 80 % for
* 16 um caps. The smaller caps let the latches switch incompletely at ss_hot,
* which turned pair mismatch into up to 3.15 ps of phase spacing error.
XCCP   ckp    ckpi   cap_cmim w=24u l=24u
XCCN   ckn    ckni   cap_cmim w=24u l=24u

* bias divider, 10 kohm feeds
XRB1   vddc   ckbias vss  rppd w=1u l=7u
XRB2   ckbias vss    vss  rppd w=1u l=29u
XRBP   ckbias ckpi   vss  rppd w=1u l=38u
XRBN   ckbias ckni   vss  rppd w=1u l=38u

* ------------------------------------------------------------------------------
* Master latch, tracks while ckp is high, output I
* ------------------------------------------------------------------------------

* tail, k = 20 for 2 mA
XMTI   taili  vbn  vss    vss  sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p  as=9.1p  pd=43.04u ps=53.64u

* clock pair, wide enough to steer the whole tail at ss_hot
XMCI1  tracki ckpi taili  vss  sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMCI2  holdi  ckni taili  vss  sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

* track pair, data from the inverted slave
XMDI1  in     qn   tracki vss  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p  as=5.3p  pd=21.52u ps=32.12u
XMDI2  ip     qp   tracki vss  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p  as=5.3p  pd=21.52u ps=32.12u

* hold pair, 20 um for gm/ID near 6.5 at 1 mA
XMHI1  in     ip   holdi  vss  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p  as=5.3p  pd=21.52u ps=32.12u
XMHI2  ip     in   holdi  vss  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p  as=5.3p  pd=21.52u ps=32.12u

* loads, 300 ohm for 0.45 V at tt
XRI1   vddc   ip   vss    rppd w=4u l=4.35u
XRI2   vddc   in   vss    rppd w=4u l=4.35u

* ------------------------------------------------------------------------------
* Slave latch, tracks while ckn is high, output Q
* ------------------------------------------------------------------------------

* tail, k = 20 for 2 mA
XMTQ   tailq  vbn  vss    vss  sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.6p  as=9.1p  pd=43.04u ps=53.64u

* clock pair
XMCQ1  trackq ckni tailq  vss  sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMCQ2  holdq  ckpi tailq  vss  sg13_lv_nmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

* track pair, data from the master
XMDQ1  qn     ip   trackq vss  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p  as=5.3p  pd=21.52u ps=32.12u
XMDQ2  qp     in   trackq vss  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p  as=5.3p  pd=21.52u ps=32.12u

* hold pair
XMHQ1  qn     qp   holdq  vss  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p  as=5.3p  pd=21.52u ps=32.12u
XMHQ2  qp     qn   holdq  vss  sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p  as=5.3p  pd=21.52u ps=32.12u

* loads
XRQ1   vddc   qp   vss    rppd w=4u l=4.35u
XRQ2   vddc   qn   vss    rppd w=4u l=4.35u

.ends div2
