* ------------------------------------------------------------------------------
* retimer.sp    FB and REF retiming with glitch-free CKR switch
* ------------------------------------------------------------------------------

.subckt retimer ref fb ck0 ck180 ck270 ckr_sel ckr fbr fbr2 vddd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

xrefn   ref_n      ref       vddd  vss  sg13g2_inv_1
xfbn    fb_n       fb        vddd  vss  sg13g2_inv_1
xck0    ck0_n      ck0       vddd  vss  sg13g2_inv_2
xck0p   ck0_p      ck0_n     vddd  vss  sg13g2_inv_2
xck180  ck180_n    ck180     vddd  vss  sg13g2_inv_2
xck180p ck180_p    ck180_n   vddd  vss  sg13g2_inv_2
xck270  ck270_n    ck270     vddd  vss  sg13g2_inv_1

* Two inv_2 inputs stand in for the REF flop clock gates that ck270_n drove
* before the REF flops got their own clock. Without them the presampler clocks
* about 45 ps earlier at ss_hot, and FB setup at ss and -40 C falls to 15 ps.
xckd1   ckd_1      ck270_n   vddd  vss  sg13g2_inv_2
xckd2   ckd_2      ck270_n   vddd  vss  sg13g2_inv_2
xseln   sel_n      ckr_sel   vddd  vss  sg13g2_inv_1
xsel    sel        sel_n     vddd  vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* FB presampler on CK270 falling
* ------------------------------------------------------------------------------

* FB arrives 0.25 to 0.50 ns after CK0 over the corners, a window that crosses
* the CK0 sampling edge at ss_hot. FB is therefore first taken on the CK270
* falling edge (the CK90 phase), which falls outside the window at every corner.
* The evaluation stack is twice the output stack so that a held high output
* does not dip at the clock edge.
xmep1  ex0     fb_n      vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmep2  ex      ck270_n   ex0     vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmen1  ex      fb_n      vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xmep3  ey      ck270_n   vddd    vddd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xmen2  ey      ex        ey0     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmen3  ey0     ck270_n   vss     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmep4  fbe     ey        vddd    vddd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmen4  fbe     ck270_n   ez0     vss   sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xmen5  ez0     ey        vss     vss   sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u

* ------------------------------------------------------------------------------
* FBR on CK0 rising
* ------------------------------------------------------------------------------

* FBR and FBR2 use identical flops, clock inverters and output inverters
* because their skew is the period reference of the TDC.
xmfp1  fx0     fbe       vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmfp2  fx      ck0_p     fx0     vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmfn1  fx      fbe       vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xmfp3  fy      ck0_p     vddd    vddd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xmfn2  fy      fx        fy0     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmfn3  fy0     ck0_p     vss     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmfp4  fq      fy        vddd    vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xmfn4  fq      ck0_p     fz0     vss   sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xmfn5  fz0     fy        vss     vss   sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xfbr    fbr        fq        vddd  vss  sg13g2_inv_2

* ------------------------------------------------------------------------------
* FBR2 on CK180 rising
* ------------------------------------------------------------------------------

xmgp1  gx0     fbr       vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmgp2  gx      ck180_p   gx0     vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmgn1  gx      fbr       vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xmgp3  gy      ck180_p   vddd    vddd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xmgn2  gy      gx        gy0     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmgn3  gy0     ck180_p   vss     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmgp4  gq      gy        vddd    vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xmgn4  gq      ck180_p   gz0     vss   sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xmgn5  gz0     gy        vss     vss   sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xfbr2   fbr2       gq        vddd  vss  sg13g2_inv_2

* ------------------------------------------------------------------------------
* REF sampler, two flops on delayed CK180
* ------------------------------------------------------------------------------

* In lock REF follows FBR, whose delay from CK0 nearly doubles from ff_cold
* to ss_hot. The REF flops therefore sample on CK180 through a chain of kit
* gates, whose delay follows the FBR path over the corners and keeps REF near
* the middle of its 500 ps window. The chain's inverter on the CK180 pin also
* offsets part of the load that the TSPC divider puts on CK0.
xckr1   ckr_1      ck180     vddd  vss  sg13g2_inv_1
xckr2   ckr_2      ckr_1     vddd  vss  sg13g2_dlygate4sd1_1
xckr3   ckr_3      ckr_2     vddd  vss  sg13g2_inv_1
xckr4   ckref_n    ckr_3     vddd  vss  sg13g2_inv_2

* falling-edge TSPC on ckref_n, pMOS stacks twice the nMOS for equal edges

xman1  ax0     ref_n     vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xman2  ax      ckref_n   ax0     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmap1  ax      ref_n     vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xman3  ay      ckref_n   vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xmap2  ay0     ax        vddd    vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xmap3  ay      ckref_n   ay0     vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xmap4  az0     ckref_n   vddd    vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xmap5  refa    ay        az0     vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xman4  refa    ay        vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u

xmbn1  bx0     refa      vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmbn2  bx      ckref_n   bx0     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmbp1  bx      refa      vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmbn3  by      ckref_n   vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xmbp2  by0     bx        vddd    vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xmbp3  by      ckref_n   by0     vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xmbp4  bz0     ckref_n   vddd    vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xmbp5  rt_n    by        bz0     vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xmbn4  rt_n    by        vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u

* ------------------------------------------------------------------------------
* Select latch
* ------------------------------------------------------------------------------

* Set only while REF and the retimed REF are both low, and clear as soon as REF
* is low. Clearing never waits for the retimed clock, which stops with the DCO.
* ckr_sel must change while REF is high, as it does when launched from CKR.
xmsn1  sn      sel       sn1     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmsn2  sn1     ref_n     sn2     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmsn3  sn2     rt_n      vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmsn4  sn      s         vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xmsp1  sp1     sel       vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmsp2  sp1     ref_n     vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmsp3  sp1     rt_n      vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmsp4  sn      s         sp1     vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u

xmrn1  s       sel_n     rn1     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmrn2  rn1     ref_n     vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmrn3  s       sn        vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xmrp1  rp1     sel_n     vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmrp2  rp1     ref_n     vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmrp3  s       sn        rp1     vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u

* ------------------------------------------------------------------------------
* CKR multiplexer
* ------------------------------------------------------------------------------

* OAI22, so that the instant when s and sn are both low gives rt OR ref, which
* is low at every switching point. Stacks sized for a 10 fF route plus a flop
* clock pin.
xmmn1  ckr     sn        mn1     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmmn2  ckr     rt_n      mn1     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmmn3  mn1     s         vss     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmmn4  mn1     ref_n     vss     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmmp1  mp1     sn        vddd    vddd  sg13_lv_pmos  w=2.4u   l=0.13u  ng=1  ad=0.816p   as=0.816p   pd=5.48u  ps=5.48u
xmmp2  ckr     rt_n      mp1     vddd  sg13_lv_pmos  w=2.4u   l=0.13u  ng=1  ad=0.816p   as=0.816p   pd=5.48u  ps=5.48u
xmmp3  mp2     s         vddd    vddd  sg13_lv_pmos  w=2.4u   l=0.13u  ng=1  ad=0.816p   as=0.816p   pd=5.48u  ps=5.48u
xmmp4  ckr     ref_n     mp2     vddd  sg13_lv_pmos  w=2.4u   l=0.13u  ng=1  ad=0.816p   as=0.816p   pd=5.48u  ps=5.48u

.ends retimer
