comparator offset of one mismatch sample, short ramp
* ------------------------------------------------------------------------------
* comparator_mc.sp    Comparator offset on a short input ramp
* ------------------------------------------------------------------------------

.param vcm = 0.5
.param tck = 8n

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vsup   vdda   0      {vdd}
vck    cksrc  0      pulse(0 {vdd} 4n 30p 30p {tck/2-30p} {tck})
xckb   ckb    cksrc  vdda   0      sg13g2_inv_1
xckd   ck     ckb    vdda   0      sg13g2_inv_1

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* One decided edge at -10 mV, then a ramp from -6 mV to +6 mV over 30 cycles
* (0.4 mV a cycle), about five sigma of the offset each way. The 2.5 ns input
* time constant delays the ramp by 0.13 mV in every sample alike.
vpsrc  ipx    0      pwl(0 {vcm-0.005} 12n {vcm-0.003} 252n {vcm+0.003})
vnsrc  inx    0      pwl(0 {vcm+0.005} 12n {vcm+0.003} 252n {vcm-0.003})
rinp   ipx    inp    10k
rinn   inx    inn    10k
xchp   inp    0      cap_cmim w=13u l=13u
xchn   inn    0      cap_cmim w=13u l=13u

* ------------------------------------------------------------------------------
* Comparator and load
* ------------------------------------------------------------------------------

xdut   inp    inn    ck     out    vdda   0      comparator
xload  outb   out    vdda   0      sg13g2_inv_1

.option method=trap

.control
set num_threads=1
tran 2p 260n 0 10p
let half = mean(v(vdda)) / 2

* the first rising output after 12 ns, and the clock edge that made it
meas tran tflip when v(out)=$&half rise=1 from=12n
let t_from = tflip - 8e-9
meas tran tck_flip when v(ck)=$&half rise=1 from=$&t_from
let vdiff = v(inp) - v(inn)
meas tran dflip find vdiff at=$&tck_flip
let offset_mv = dflip * 1e3
let flip_latency_ps = (tflip - tck_flip) * 1e12
echo "offset_mv = $&offset_mv"
echo "flip_latency_ps = $&flip_latency_ps"
.endc

.end
