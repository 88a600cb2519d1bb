Osarq quadrature divider, phase buffers and lane loads
* ------------------------------------------------------------------------------
* quadrature.sp    Divider, converters, buffers and sixteen lane loads
* ------------------------------------------------------------------------------

.option method=trap

* The divider is kicked out of its balanced operating point, which a noiseless
* run would otherwise keep for ever.
.ic v(ip)=1.2 v(in)=0.8

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The bias block and the flip-flops that load the converters have their own
* sources, so that idd_mw holds the divider, buffers and converters alone.
Vdiv      vddc_div   0          {vdd}
Vbuf      vddc_buf   0          {vdd}
Vconv     vddd_conv  0          {vdd}
Vload     vddd_load  0          {vdd}
Vbias     vdda       0          {vdd}

Xbias     vbn        vdda  0    bias

* ------------------------------------------------------------------------------
* DCO stand-in
* ------------------------------------------------------------------------------

* The divider input takes the smallest swing that calibration leaves, the
* lower edge of the window of +-5 % about the target of 0.6 VDD differential
* peak, on the DCO output level.
.param fdco         = 4e9
.param swing_target = 0.6
.param swing_low    = 0.95
.param vck_pk       = {swing_low * swing_target * vdd}

* DCO output level at each corner, told apart by its supply (0.50, 0.58 and
* 0.69 V at ss_hot, tt and ff_cold, DCO with the coil and the deck's loads)
.param vck_cm       = {vdd < 1.17 ? 0.50 : vdd < 1.23 ? 0.58 : 0.69}

* copies for the control block
.csparam fdco   = {fdco}
.csparam vck_pk = {vck_pk}
.csparam vck_cm = {vck_cm}

* 70 ohm a side is half the parallel loss resistance of the tank at 4 GHz
* (0.5 nH coil, Q = 11). The amplitude is set in the control block so that
* the swing at ckp and ckn, not at the sources, is vck_pk.
Vsrcp     srcp       0          SIN({vck_cm} {vck_pk / 2} {fdco} 0 0 0)    AC 0.5
Vsrcn     srcn       0          SIN({vck_cm} {vck_pk / 2} {fdco} 0 0 180)  AC 0.5 180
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

* converter loads, two toggling flip-flops a phase

Xff_ck0_1     q_ck0_1     qn_ck0_1     ck0    qn_ck0_1     vddd_load  vddd_load  0  sg13g2_dfrbp_1
Xff_ck0_2     q_ck0_2     qn_ck0_2     ck0    qn_ck0_2     vddd_load  vddd_load  0  sg13g2_dfrbp_1
Xff_ck180_1   q_ck180_1   qn_ck180_1   ck180  qn_ck180_1   vddd_load  vddd_load  0  sg13g2_dfrbp_1
Xff_ck180_2   q_ck180_2   qn_ck180_2   ck180  qn_ck180_2   vddd_load  vddd_load  0  sg13g2_dfrbp_1
Xff_ck90_1    q_ck90_1    qn_ck90_1    ck90   qn_ck90_1    vddd_load  vddd_load  0  sg13g2_dfrbp_1
Xff_ck90_2    q_ck90_2    qn_ck90_2    ck90   qn_ck90_2    vddd_load  vddd_load  0  sg13g2_dfrbp_1
Xff_ck270_1   q_ck270_1   qn_ck270_1   ck270  qn_ck270_1   vddd_load  vddd_load  0  sg13g2_dfrbp_1
Xff_ck270_2   q_ck270_2   qn_ck270_2   ck270  qn_ck270_2   vddd_load  vddd_load  0  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Pre-drivers
* ------------------------------------------------------------------------------

Xpre_i    ip  in  prei_p  prei_n  vbn  vddc_buf  0  phase_buffer
Xpre_q    qp  qn  preq_p  preq_n  vbn  vddc_buf  0  phase_buffer

* Estimated route of 50 um a side (10 fF, 5 ohm) as a pi section. The lane
* drivers are placed beside their pre-driver and the 200 um lane route
* follows them.
Cw_prei_p_a   prei_p       0            5f
Rw_prei_p     prei_p       prei_p_far   5
Cw_prei_p_b   prei_p_far   0            5f
Cw_prei_n_a   prei_n       0            5f
Rw_prei_n     prei_n       prei_n_far   5
Cw_prei_n_b   prei_n_far   0            5f
Cw_preq_p_a   preq_p       0            5f
Rw_preq_p     preq_p       preq_p_far   5
Cw_preq_p_b   preq_p_far   0            5f
Cw_preq_n_a   preq_n       0            5f
Rw_preq_n     preq_n       preq_n_far   5
Cw_preq_n_b   preq_n_far   0            5f

* ------------------------------------------------------------------------------
* Lane drivers
* ------------------------------------------------------------------------------

Xlane0_i  prei_p_far  prei_n_far  drv0_0    drv0_180  vbn  vddc_buf  0  phase_buffer
Xlane0_q  preq_p_far  preq_n_far  drv0_90   drv0_270  vbn  vddc_buf  0  phase_buffer
Xlane1_i  prei_p_far  prei_n_far  drv1_0    drv1_180  vbn  vddc_buf  0  phase_buffer
Xlane1_q  preq_p_far  preq_n_far  drv1_90   drv1_270  vbn  vddc_buf  0  phase_buffer
Xlane2_i  prei_p_far  prei_n_far  drv2_0    drv2_180  vbn  vddc_buf  0  phase_buffer
Xlane2_q  preq_p_far  preq_n_far  drv2_90   drv2_270  vbn  vddc_buf  0  phase_buffer
Xlane3_i  prei_p_far  prei_n_far  drv3_0    drv3_180  vbn  vddc_buf  0  phase_buffer
Xlane3_q  preq_p_far  preq_n_far  drv3_90   drv3_270  vbn  vddc_buf  0  phase_buffer

* ------------------------------------------------------------------------------
* Lane loads
* ------------------------------------------------------------------------------

* Each load is one sampler clock gate behind 200 um of estimated route
* (40 fF, 20 ohm) as a pi section.

* lane 0
Cw_lane0_0_a    drv0_0     0          20f
Rw_lane0_0      drv0_0     lane0_0    20
Cw_lane0_0_b    lane0_0    0          20f
XMl_lane0_0     0          lane0_0    0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane0_90_a   drv0_90    0          20f
Rw_lane0_90     drv0_90    lane0_90   20
Cw_lane0_90_b   lane0_90   0          20f
XMl_lane0_90    0          lane0_90   0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane0_180_a  drv0_180   0          20f
Rw_lane0_180    drv0_180   lane0_180  20
Cw_lane0_180_b  lane0_180  0          20f
XMl_lane0_180   0          lane0_180  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane0_270_a  drv0_270   0          20f
Rw_lane0_270    drv0_270   lane0_270  20
Cw_lane0_270_b  lane0_270  0          20f
XMl_lane0_270   0          lane0_270  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* lane 1
Cw_lane1_0_a    drv1_0     0          20f
Rw_lane1_0      drv1_0     lane1_0    20
Cw_lane1_0_b    lane1_0    0          20f
XMl_lane1_0     0          lane1_0    0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane1_90_a   drv1_90    0          20f
Rw_lane1_90     drv1_90    lane1_90   20
Cw_lane1_90_b   lane1_90   0          20f
XMl_lane1_90    0          lane1_90   0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane1_180_a  drv1_180   0          20f
Rw_lane1_180    drv1_180   lane1_180  20
Cw_lane1_180_b  lane1_180  0          20f
XMl_lane1_180   0          lane1_180  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane1_270_a  drv1_270   0          20f
Rw_lane1_270    drv1_270   lane1_270  20
Cw_lane1_270_b  lane1_270  0          20f
XMl_lane1_270   0          lane1_270  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* lane 2
Cw_lane2_0_a    drv2_0     0          20f
Rw_lane2_0      drv2_0     lane2_0    20
Cw_lane2_0_b    lane2_0    0          20f
XMl_lane2_0     0          lane2_0    0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane2_90_a   drv2_90    0          20f
Rw_lane2_90     drv2_90    lane2_90   20
Cw_lane2_90_b   lane2_90   0          20f
XMl_lane2_90    0          lane2_90   0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane2_180_a  drv2_180   0          20f
Rw_lane2_180    drv2_180   lane2_180  20
Cw_lane2_180_b  lane2_180  0          20f
XMl_lane2_180   0          lane2_180  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane2_270_a  drv2_270   0          20f
Rw_lane2_270    drv2_270   lane2_270  20
Cw_lane2_270_b  lane2_270  0          20f
XMl_lane2_270   0          lane2_270  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* lane 3
Cw_lane3_0_a    drv3_0     0          20f
Rw_lane3_0      drv3_0     lane3_0    20
Cw_lane3_0_b    lane3_0    0          20f
XMl_lane3_0     0          lane3_0    0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane3_90_a   drv3_90    0          20f
Rw_lane3_90     drv3_90    lane3_90   20
Cw_lane3_90_b   lane3_90   0          20f
XMl_lane3_90    0          lane3_90   0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane3_180_a  drv3_180   0          20f
Rw_lane3_180    drv3_180   lane3_180  20
Cw_lane3_180_b  lane3_180  0          20f
XMl_lane3_180   0          lane3_180  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_lane3_270_a  drv3_270   0          20f
Rw_lane3_270    drv3_270   lane3_270  20
Cw_lane3_270_b  lane3_270  0          20f
XMl_lane3_270   0          lane3_270  0  0  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.save v(ckp) v(ckn) v(lane0_0) v(lane0_90) v(lane0_180) v(lane0_270) v(lane1_0) v(lane1_90) v(lane1_180) v(lane1_270) v(lane2_0) v(lane2_90) v(lane2_180) v(lane2_270) v(lane3_0) v(lane3_90) v(lane3_180) v(lane3_270) v(ck0) v(ck90) v(ck180) v(ck270)
+ v(vddc_div) i(Vdiv) i(Vbuf) i(Vconv)

.control
set num_threads=1

* Source amplitude for vck_pk at the divider input. The small-signal loss
* of the source resistors gives a first value, and a 3 ns run corrects it for
* the large-signal input of the divider, within about 0.1 %.
ac lin 1 $&fdco $&fdco
let gain = mag(v(ckp) - v(ckn))
let vsrc_pk = vck_pk / (2 * gain)
set vsrc_first = "$&vsrc_pk"
alter @Vsrcp[sin] = [ $&vck_cm $&vsrc_pk $&fdco 0 0 0 ]
alter @Vsrcn[sin] = [ $&vck_cm $&vsrc_pk $&fdco 0 0 180 ]

tran 1p 3n 0 2p
let vck = v(ckp) - v(ckn)
meas tran pre_max max vck from=1.5n to=3n
meas tran pre_min min vck from=1.5n to=3n
let vsrc_pk = $vsrc_first * vck_pk / (0.5 * (pre_max - pre_min))
alter @Vsrcp[sin] = [ $&vck_cm $&vsrc_pk $&fdco 0 0 0 ]
alter @Vsrcn[sin] = [ $&vck_cm $&vsrc_pk $&fdco 0 0 180 ]

tran 1p 10n 0 2p

* drive as the divider sees it
let vck = v(ckp) - v(ckn)
let vckcm = 0.5 * (v(ckp) + v(ckn))
meas tran vck_max max vck   from=4n to=10n
meas tran vck_min min vck   from=4n to=10n
meas tran vck_avg avg vckcm from=4n to=10n
let clock_swing_v = 0.5 * (vck_max - vck_min)
echo "clock_swing_v = $&clock_swing_v"
echo "clock_target_v = $&vck_pk"
echo "clock_cm_v = $&vck_avg"

* power over the measured window
meas tran vsupply avg v(vddc_div) from=4n to=10n
meas tran idiv    avg i(Vdiv)     from=4n to=10n
meas tran ibuf    avg i(Vbuf)     from=4n to=10n
meas tran iconv   avg i(Vconv)    from=4n to=10n
let idd_mw = -1e3 * vsupply * (idiv + ibuf + iconv)
echo "idd_mw = $&idd_mw"

* waveforms for the spacing, swing, edge and duty figures
linearize v(lane0_0) v(lane0_90) v(lane0_180) v(lane0_270) v(lane1_0) v(lane1_90) v(lane1_180) v(lane1_270) v(lane2_0) v(lane2_90) v(lane2_180) v(lane2_270) v(lane3_0) v(lane3_90) v(lane3_180) v(lane3_270) v(ck0) v(ck90) v(ck180) v(ck270)
set wr_singlescale
set wr_vecnames
wrdata quadrature.dat v(lane0_0) v(lane0_90) v(lane0_180) v(lane0_270) v(lane1_0) v(lane1_90) v(lane1_180) v(lane1_270) v(lane2_0) v(lane2_90) v(lane2_180) v(lane2_270) v(lane3_0) v(lane3_90) v(lane3_180) v(lane3_270) v(ck0) v(ck90) v(ck180) v(ck270)
.endc

.end
