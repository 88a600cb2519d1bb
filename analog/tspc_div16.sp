* ------------------------------------------------------------------------------
* tspc_div16.sp    TSPC divide-by-16 with CK0-resynchronised restart
* ------------------------------------------------------------------------------

.subckt tspc_div16 ck restart fb vddd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

xckn    ck_n       ck        vddd  vss  sg13g2_inv_2
xckp    ck_p       ck_n      vddd  vss  sg13g2_inv_2
xrsn    restart_n  restart   vddd  vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Restart resynchroniser
* ------------------------------------------------------------------------------

* Sampled on the CK0 falling edge, so hold is released while ck_p is low and
* stage 1 first toggles on the next CK0 rising edge at every corner.
xmrp1  rx0     restart_n vddd    vddd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmrp2  rx      ck_n      rx0     vddd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmrn1  rx      restart_n vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xmrp3  ry      ck_n      vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmrn2  ry      rx        ry0     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmrn3  ry0     ck_n      vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmrp4  hold    ry        vddd    vddd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xmrn4  hold    ck_n      rz0     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xmrn5  rz0     ry        vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xhldn   hold_n     hold      vddd  vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Toggle stages
* ------------------------------------------------------------------------------

* Rising-edge and falling-edge stages alternate, so every stage is clocked by
* the fast edge of the one before (one stack instead of two) and the ripple
* from CK0 to fb stays inside one CK0 period at ss_hot.
* Restart holds q4 q3 q2 q1 = 1000, which puts the first fb rising edge on the
* 14th CK0 rising edge after the release.

* stage 1, rising edge of CK0, held at q1 = 0
* 1.6 um output stack drives the stage 2 clock, the hold pull-down sees no
* contention and stays small
xm1p1  x1p     q1        vddd    vddd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xm1p2  x1      ck_p      x1p     vddd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xm1n1  x1      q1        vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xm1p3  y1      ck_p      vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm1n2  y1      x1        y1n     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xm1n3  y1n     ck_p      vss     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xm1p5  q1h     hold      vddd    vddd  sg13_lv_pmos  w=2.0u   l=0.13u  ng=1  ad=0.68p    as=0.68p    pd=4.68u  ps=4.68u
xm1p4  q1      y1        q1h     vddd  sg13_lv_pmos  w=2.0u   l=0.13u  ng=1  ad=0.68p    as=0.68p    pd=4.68u  ps=4.68u
xm1n4  q1      ck_p      q1n     vss   sg13_lv_nmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xm1n5  q1n     y1        vss     vss   sg13_lv_nmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xm1n6  q1      hold      vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u

* stage 2, falling edge of q1, held at q2 = 0 through y2
xm2n1  x2n     q2        vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm2n2  x2      q1        x2n     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm2p1  x2      q2        vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm2n3  y2      q1        vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xm2p2  y2p     x2        vddd    vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xm2p3  y2      q1        y2p     vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xm2p4  q2p     q1        vddd    vddd  sg13_lv_pmos  w=2.0u   l=0.13u  ng=1  ad=0.68p    as=0.68p    pd=4.68u  ps=4.68u
xm2p5  q2      y2        q2p     vddd  sg13_lv_pmos  w=2.0u   l=0.13u  ng=1  ad=0.68p    as=0.68p    pd=4.68u  ps=4.68u
xm2n4  q2      y2        vss     vss   sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xm2p6  y2      hold_n    vddd    vddd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u

* stage 3, rising edge of q2, held at q3 = 0
xm3p1  x3p     q3        vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm3p2  x3      q2        x3p     vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm3n1  x3      q3        vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xm3p3  y3      q2        vddd    vddd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xm3n2  y3      x3        y3n     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm3n3  y3n     q2        vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm3p4  q3      y3        vddd    vddd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xm3n4  q3      q2        q3n     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xm3n5  q3n     y3        vss     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xm3n6  q3      hold      vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u

* stage 4, falling edge of q3, held at fb = 1 through x4 and y4
* output stacks sized for the retimer input and its route
xm4n1  x4n     fb        vss     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm4n2  x4      q3        x4n     vss   sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm4p1  x4      fb        vddd    vddd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  ad=0.2856p  as=0.2856p  pd=2.36u  ps=2.36u
xm4n3  y4      q3        vss     vss   sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.1428p  as=0.1428p  pd=1.52u  ps=1.52u
xm4p2  y4p     x4        vddd    vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xm4p3  y4      q3        y4p     vddd  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  ad=0.544p   as=0.544p   pd=3.88u  ps=3.88u
xm4p4  fbp     q3        vddd    vddd  sg13_lv_pmos  w=2.4u   l=0.13u  ng=1  ad=0.816p   as=0.816p   pd=5.48u  ps=5.48u
xm4p5  fb      y4        fbp     vddd  sg13_lv_pmos  w=2.4u   l=0.13u  ng=1  ad=0.816p   as=0.816p   pd=5.48u  ps=5.48u
xm4n4  fb      y4        vss     vss   sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  ad=0.408p   as=0.408p   pd=3.08u  ps=3.08u
xm4p6  x4      hold_n    vddd    vddd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u
xm4n6  y4      hold      vss     vss   sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u  ps=1.88u

.ends tspc_div16
