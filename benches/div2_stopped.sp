Osarq quadrature divider with its clock stopped
* ------------------------------------------------------------------------------
* div2_stopped.sp    Divider self-oscillation with a stopped DCO
* ------------------------------------------------------------------------------

.option method=trap

* A noiseless run keeps the balanced divider at rest, so I is kicked apart
* and the run shows whether the kick grows into a ring oscillation or decays.
.ic v(ip)=1.2 v(in)=0.8

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdiv      vddc_div   0          {vdd}
Vbuf      vddc_buf   0          {vdd}
Vconv     vddd_conv  0          {vdd}
Vload     vddd_load  0          {vdd}
Vbias     vdda       0          {vdd}

Xbias     vbn        vdda  0    bias

* ------------------------------------------------------------------------------
* Stopped DCO
* ------------------------------------------------------------------------------

* Both outputs of a stopped tank sit at the DCO output level, behind the
* same 70 ohm a side as in the quadrature testbench. The level is taken at
* each corner, told apart by its supply (0.50, 0.58 and 0.69 V at ss_hot, tt
* and ff_cold, DCO with the coil and the deck's loads).
.param vck_cm = {vdd < 1.17 ? 0.50 : vdd < 1.23 ? 0.58 : 0.69}

Vsrcp     srcp       0          {vck_cm}
Vsrcn     srcn       0          {vck_cm}
Rsrcp     srcp       ckp        70
Rsrcn     srcn       ckn        70

* ------------------------------------------------------------------------------
* Divider and converters
* ------------------------------------------------------------------------------

Xdiv      ckp ckn ip in qp qn vbn vddc_div 0  div2

Xck0      ip  in  ck0    vddd_conv  0  cml2cmos
Xck180    in  ip  ck180  vddd_conv  0  cml2cmos
Xck90     qp  qn  ck90   vddd_conv  0  cml2cmos
Xck270    qn  qp  ck270  vddd_conv  0  cml2cmos

* estimated wire loads of the whole deck
Cw_ip     ip     0  15f
Cw_in     in     0  15f
Cw_qp     qp     0  15f
Cw_qn     qn     0  15f
Cw_ck0    ck0    0  10f
Cw_ck180  ck180  0  10f
Cw_ck90   ck90   0  10f
Cw_ck270  ck270  0  10f

* converter loads, two inverter gates a phase in place of the feedback
* divider and retimer

Xg_ck0_a    d_ck0_a    ck0    vddd_load  0  sg13g2_inv_2
Xg_ck0_b    d_ck0_b    ck0    vddd_load  0  sg13g2_inv_2
Xg_ck180_a  d_ck180_a  ck180  vddd_load  0  sg13g2_inv_2
Xg_ck180_b  d_ck180_b  ck180  vddd_load  0  sg13g2_inv_2
Xg_ck90_a   d_ck90_a   ck90   vddd_load  0  sg13g2_inv_2
Xg_ck90_b   d_ck90_b   ck90   vddd_load  0  sg13g2_inv_2
Xg_ck270_a  d_ck270_a  ck270  vddd_load  0  sg13g2_inv_2
Xg_ck270_b  d_ck270_b  ck270  vddd_load  0  sg13g2_inv_2

* ------------------------------------------------------------------------------
* Pre-drivers and lane drivers
* ------------------------------------------------------------------------------

Xpre_i    ip  in  prei_p  prei_n  vbn  vddc_buf  0  phase_buffer
Xpre_q    qp  qn  preq_p  preq_n  vbn  vddc_buf  0  phase_buffer

Xlane0_i  prei_p  prei_n  drv0_0   drv0_180  vbn  vddc_buf  0  phase_buffer
Xlane0_q  preq_p  preq_n  drv0_90  drv0_270  vbn  vddc_buf  0  phase_buffer
Xlane1_i  prei_p  prei_n  drv1_0   drv1_180  vbn  vddc_buf  0  phase_buffer
Xlane1_q  preq_p  preq_n  drv1_90  drv1_270  vbn  vddc_buf  0  phase_buffer
Xlane2_i  prei_p  prei_n  drv2_0   drv2_180  vbn  vddc_buf  0  phase_buffer
Xlane2_q  preq_p  preq_n  drv2_90  drv2_270  vbn  vddc_buf  0  phase_buffer
Xlane3_i  prei_p  prei_n  drv3_0   drv3_180  vbn  vddc_buf  0  phase_buffer
Xlane3_q  preq_p  preq_n  drv3_90  drv3_270  vbn  vddc_buf  0  phase_buffer

* ------------------------------------------------------------------------------
* Lane loads
* ------------------------------------------------------------------------------

* one sampler clock gate behind 200 um of estimated route (40 fF, 20 ohm)

Rw_lane0_0    drv0_0    lane0_0    20
Cw_lane0_0    lane0_0    0          40f
XMl_lane0_0   0  lane0_0    0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane0_90   drv0_90   lane0_90   20
Cw_lane0_90   lane0_90   0          40f
XMl_lane0_90  0  lane0_90   0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane0_180  drv0_180  lane0_180  20
Cw_lane0_180  lane0_180  0          40f
XMl_lane0_180 0  lane0_180  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane0_270  drv0_270  lane0_270  20
Cw_lane0_270  lane0_270  0          40f
XMl_lane0_270 0  lane0_270  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

Rw_lane1_0    drv1_0    lane1_0    20
Cw_lane1_0    lane1_0    0          40f
XMl_lane1_0   0  lane1_0    0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane1_90   drv1_90   lane1_90   20
Cw_lane1_90   lane1_90   0          40f
XMl_lane1_90  0  lane1_90   0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane1_180  drv1_180  lane1_180  20
Cw_lane1_180  lane1_180  0          40f
XMl_lane1_180 0  lane1_180  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane1_270  drv1_270  lane1_270  20
Cw_lane1_270  lane1_270  0          40f
XMl_lane1_270 0  lane1_270  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

Rw_lane2_0    drv2_0    lane2_0    20
Cw_lane2_0    lane2_0    0          40f
XMl_lane2_0   0  lane2_0    0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane2_90   drv2_90   lane2_90   20
Cw_lane2_90   lane2_90   0          40f
XMl_lane2_90  0  lane2_90   0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane2_180  drv2_180  lane2_180  20
Cw_lane2_180  lane2_180  0          40f
XMl_lane2_180 0  lane2_180  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane2_270  drv2_270  lane2_270  20
Cw_lane2_270  lane2_270  0          40f
XMl_lane2_270 0  lane2_270  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

Rw_lane3_0    drv3_0    lane3_0    20
Cw_lane3_0    lane3_0    0          40f
XMl_lane3_0   0  lane3_0    0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane3_90   drv3_90   lane3_90   20
Cw_lane3_90   lane3_90   0          40f
XMl_lane3_90  0  lane3_90   0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane3_180  drv3_180  lane3_180  20
Cw_lane3_180  lane3_180  0          40f
XMl_lane3_180 0  lane3_180  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Rw_lane3_270  drv3_270  lane3_270  20
Cw_lane3_270  lane3_270  0          40f
XMl_lane3_270 0  lane3_270  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.save v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) v(ck0)

.control
set num_threads=1
tran 1p 30n 0 2p

* the post script judges the last 10 ns
linearize v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) v(ck0)
set wr_singlescale
set wr_vecnames
wrdata div2_stopped.dat v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) v(ck0)
.endc

.end
