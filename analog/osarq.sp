* ------------------------------------------------------------------------------
* osarq.sp    Osarq PLL analog top level
* ------------------------------------------------------------------------------

.subckt osarq
+ ref coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_t30 fine_t29 fine_t28
+ fine_t27 fine_t26 fine_t25 fine_t24 fine_t23 fine_t22 fine_t21 fine_t20 fine_t19 fine_t18
+ fine_t17 fine_t16 fine_t15 fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8
+ fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0 fine_b4 fine_b3
+ fine_b2 fine_b1 fine_b0 bias2 bias1 bias0 res9 res8 res7 res6
+ res5 res4 res3 res2 res1 res0 tdc_sel1 tdc_sel0 dither1 dither0
+ tdc_clr div_restart pd_rst pd_low ckr_sel ckr word39 word38 word37 word36 word35
+ word34 word33 word32 word31 word30 word29 word28 word27 word26 word25
+ word24 word23 word22 word21 word20 word19 word18 word17 word16 word15
+ word14 word13 word12 word11 word10 word9 word8 word7 word6 word5
+ word4 word3 word2 word1 word0 sign done comp ph0_0 ph90_0
+ ph180_0 ph270_0 ph0_1 ph90_1 ph180_1 ph270_1 ph0_2 ph90_2 ph180_2 ph270_2
+ ph0_3 ph90_3 ph180_3 ph270_3 vdda vddc vddd vss

* ------------------------------------------------------------------------------
* Oscillator and amplitude loop
* ------------------------------------------------------------------------------

xdco  outp outn
+ coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_t30 fine_t29 fine_t28 fine_t27
+ fine_t26 fine_t25 fine_t24 fine_t23 fine_t22 fine_t21 fine_t20 fine_t19 fine_t18 fine_t17
+ fine_t16 fine_t15 fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8 fine_t7
+ fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0 fine_b4 fine_b3 fine_b2
+ fine_b1 fine_b0 bias2 bias1 bias0 res9 res8 res7 res6 res5
+ res4 res3 res2 res1 res0
+ vdda vss dco
xcoil outp outn vss coil
xpk   outp outn vpk vref pd_rst pd_low vdda vss peakdet
xcmp  vpk vref ckr comp vdda vss comparator
xbias vbn vdda vss bias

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

* CK0 also drives the divider input; one inverter gate stands in for it on
* the other phases, so the FBR2 - FBR period reading carries no skew
xd90a d90a ck90 vddd vss sg13g2_inv_2
xd90b d90b ck90 vddd vss sg13g2_inv_2
xd180 d180 ck180 vddd vss sg13g2_inv_2
xd270 d270 ck270 vddd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* Feedback divider, retimer, TDC
* ------------------------------------------------------------------------------

xfb   ck0 div_restart fb vddd vss tspc_div16
xrt   ref fb ck0 ck180 ck270 ckr_sel ckr fbr fbr2 vddd vss retimer
xtdc  ref fbr fbr2 tdc_sel1 tdc_sel0 dither1 dither0 tdc_clr
+ word39 word38 word37 word36 word35 word34 word33 word32 word31 word30
+ word29 word28 word27 word26 word25 word24 word23 word22 word21 word20
+ word19 word18 word17 word16 word15 word14 word13 word12 word11 word10
+ word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ sign done vddd vss tdc

* ------------------------------------------------------------------------------
* Estimated wire loads between blocks
* ------------------------------------------------------------------------------

cw_ip   ip   vss 15f
cw_in   in   vss 15f
cw_qp   qp   vss 15f
cw_qn   qn   vss 15f
cw_ck0  ck0  vss 10f
cw_c180 ck180 vss 10f
cw_c270 ck270 vss 10f
cw_ck90 ck90 vss 10f
cw_fb   fb   vss 5f
cw_fbr  fbr  vss 8f
cw_fbr2 fbr2 vss 8f
cw_ref  ref  vss 8f
cw_ckr  ckr  vss 10f

.ends osarq
