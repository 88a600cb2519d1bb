* ------------------------------------------------------------------------------
* divider_load.sp    Tank loads of the whole deck besides the detector
* ------------------------------------------------------------------------------

* The quadrature divider and all it drives in the whole deck, with the bias
* cell. The detector and comparator are left to the deck, which drives them.
.subckt divider_load outp outn vdda vddc vddd vss

xbias vbn   vdda  vss   bias

* ------------------------------------------------------------------------------
* Quadrature divider, lane buffers, converters
* ------------------------------------------------------------------------------

xdiv  outp outn ip in qp qn vbn vddc vss div2
xpi   ip in pi_p pi_n vbn vddc vss phase_buffer
xpq   qp qn pq_p pq_n vbn vddc vss phase_buffer
xli0  pi_p pi_n ph0_0 ph180_0 vbn vddc vss phase_buffer
xli1  pi_p pi_n ph0_1 ph180_1 vbn vddc vss phase_buffer
xli2  pi_p pi_n ph0_2 ph180_2 vbn vddc vss phase_buffer
xli3  pi_p pi_n ph0_3 ph180_3 vbn vddc vss phase_buffer
xlq0  pq_p pq_n ph90_0 ph270_0 vbn vddc vss phase_buffer
xlq1  pq_p pq_n ph90_1 ph270_1 vbn vddc vss phase_buffer
xlq2  pq_p pq_n ph90_2 ph270_2 vbn vddc vss phase_buffer
xlq3  pq_p pq_n ph90_3 ph270_3 vbn vddc vss phase_buffer
xc0   ip in ck0 vddd vss cml2cmos
xc90  qp qn ck90 vddd vss cml2cmos
xc180 in ip ck180 vddd vss cml2cmos
xc270 qn qp ck270 vddd vss cml2cmos

* ------------------------------------------------------------------------------
* Converter loads
* ------------------------------------------------------------------------------

xd0a   d0a   ck0   vddd vss sg13g2_inv_2
xd0b   d0b   ck0   vddd vss sg13g2_inv_2
xd90a  d90a  ck90  vddd vss sg13g2_inv_2
xd90b  d90b  ck90  vddd vss sg13g2_inv_2
xd180a d180a ck180 vddd vss sg13g2_inv_2
xd180b d180b ck180 vddd vss sg13g2_inv_2
xd270a d270a ck270 vddd vss sg13g2_inv_2
xd270b d270b ck270 vddd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* Lane loads: 200 um of route and one 4 um sampler gate each
* ------------------------------------------------------------------------------

rw0_0   ph0_0   l0_0   20
cw0_0   l0_0    vss    40f
xg0_0   vss l0_0 vss vss     sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw90_0  ph90_0  l90_0  20
cw90_0  l90_0   vss    40f
xg90_0  vss l90_0 vss vss    sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw180_0 ph180_0 l180_0 20
cw180_0 l180_0  vss    40f
xg180_0 vss l180_0 vss vss   sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw270_0 ph270_0 l270_0 20
cw270_0 l270_0  vss    40f
xg270_0 vss l270_0 vss vss   sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw0_1   ph0_1   l0_1   20
cw0_1   l0_1    vss    40f
xg0_1   vss l0_1 vss vss     sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw90_1  ph90_1  l90_1  20
cw90_1  l90_1   vss    40f
xg90_1  vss l90_1 vss vss    sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw180_1 ph180_1 l180_1 20
cw180_1 l180_1  vss    40f
xg180_1 vss l180_1 vss vss   sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw270_1 ph270_1 l270_1 20
cw270_1 l270_1  vss    40f
xg270_1 vss l270_1 vss vss   sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw0_2   ph0_2   l0_2   20
cw0_2   l0_2    vss    40f
xg0_2   vss l0_2 vss vss     sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw90_2  ph90_2  l90_2  20
cw90_2  l90_2   vss    40f
xg90_2  vss l90_2 vss vss    sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw180_2 ph180_2 l180_2 20
cw180_2 l180_2  vss    40f
xg180_2 vss l180_2 vss vss   sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw270_2 ph270_2 l270_2 20
cw270_2 l270_2  vss    40f
xg270_2 vss l270_2 vss vss   sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw0_3   ph0_3   l0_3   20
cw0_3   l0_3    vss    40f
xg0_3   vss l0_3 vss vss     sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw90_3  ph90_3  l90_3  20
cw90_3  l90_3   vss    40f
xg90_3  vss l90_3 vss vss    sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw180_3 ph180_3 l180_3 20
cw180_3 l180_3  vss    40f
xg180_3 vss l180_3 vss vss   sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
rw270_3 ph270_3 l270_3 20
cw270_3 l270_3  vss    40f
xg270_3 vss l270_3 vss vss   sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ------------------------------------------------------------------------------
* Estimated wire loads, as in the whole deck
* ------------------------------------------------------------------------------

cw_ip   ip    vss 15f
cw_in   in    vss 15f
cw_qp   qp    vss 15f
cw_qn   qn    vss 15f
cw_ck0  ck0   vss 10f
cw_c180 ck180 vss 10f
cw_c270 ck270 vss 10f
cw_ck90 ck90  vss 10f

.ends divider_load
