Osarq loop logic in d_cosim under a fixed TDC word
* ------------------------------------------------------------------------------
* cosim_smoke.sp    Logic wrapper in d_cosim, fine code response
* ------------------------------------------------------------------------------

.param vdd = 1.2

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* CKR at 125 MHz from 1 ns, after the wrapper's own boot
vckr   ckr_a   0 pulse(0 {vdd} 1n 30p 30p 3.97n 8n)
vdone  done_a  0 pulse(0 {vdd} 3n 30p 30p 1n 8n)
vhigh  high    0 {vdd}
vlow   low     0 0

* Word bits 25 to 14 fall 2 ns after the CKR edge at 201 ns, so the word
* goes from 26 ones (6 steps over the zero) to 14 ones (6 steps under it)
vstep  step    0 pwl(0 {vdd} 203n {vdd} 203.03n 0)

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

ain [ckr_a done_a high low
+    low  low  low  low  low  low  low  low  low  low  low  low  low  low
+    step step step step step step step step step step step step
+    high high high high high high high high high high high high high high]
+   [ckr done sign comp
+    word39 word38 word37 word36 word35 word34 word33 word32 word31 word30
+    word29 word28 word27 word26 word25 word24 word23 word22 word21 word20
+    word19 word18 word17 word16 word15 word14 word13 word12 word11 word10
+    word9 word8 word7 word6 word5 word4 word3 word2 word1 word0] to_logic

actl [ckr done sign comp
+    word39 word38 word37 word36 word35 word34 word33 word32 word31 word30
+    word29 word28 word27 word26 word25 word24 word23 word22 word21 word20
+    word19 word18 word17 word16 word15 word14 word13 word12 word11 word10
+    word9 word8 word7 word6 word5 word4 word3 word2 word1 word0]
+   [coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+    fine_t30 fine_t29 fine_t28 fine_t27 fine_t26 fine_t25 fine_t24 fine_t23
+    fine_t22 fine_t21 fine_t20 fine_t19 fine_t18 fine_t17 fine_t16 fine_t15
+    fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8 fine_t7
+    fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0
+    fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+    bias2 bias1 bias0
+    res9 res8 res7 res6 res5 res4 res3 res2 res1 res0
+    tdc_sel1 tdc_sel0 dither1 dither0 tdc_clr div_restart pd_rst ckr_sel locked] ctl

.model ctl d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["build/logic_cosim.vvp" "+coarse=30" "+fine=512" "+zero=320"
+           "+period=500" "+gain=5000" "+loop_en=1" "+dither_en=1"]

* ------------------------------------------------------------------------------
* Bridges
* ------------------------------------------------------------------------------

* Outputs swing 0 to 1 V, so the bits add up to the code directly
aout [coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+     fine_t30 fine_t29 fine_t28 fine_t27 fine_t26 fine_t25 fine_t24 fine_t23
+     fine_t22 fine_t21 fine_t20 fine_t19 fine_t18 fine_t17 fine_t16 fine_t15
+     fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8 fine_t7
+     fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0
+     fine_b4 fine_b3 fine_b2 fine_b1 fine_b0]
+    [c5 c4 c3 c2 c1 c0
+     t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15
+     t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+     b4 b3 b2 b1 b0] from_logic

.model to_logic   adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 10p 400n

.control
set num_threads=1
run

let coarse = 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
let therm  = v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7)
+          + v(t8) + v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14) + v(t15)
+          + v(t16) + v(t17) + v(t18) + v(t19) + v(t20) + v(t21) + v(t22)
+          + v(t23) + v(t24) + v(t25) + v(t26) + v(t27) + v(t28) + v(t29) + v(t30)
let fine   = 32*therm + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)

meas tran coarse_preset find coarse at=0.5n
meas tran fine_preset   find fine   at=0.5n
meas tran fine_up       find fine   at=200n
meas tran fine_down     find fine   at=399n

echo "coarse = $&coarse_preset"
echo "fine_preset = $&fine_preset"
echo "fine_up = $&fine_up"
echo "fine_down = $&fine_down"
.endc

.end
