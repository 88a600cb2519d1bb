comparator offset and clock-to-output delay
* ------------------------------------------------------------------------------
* comparator.sp    Comparator offset ramp and clock-to-output delay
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

* Three decided edges at -20, +20 and -20 mV, then a ramp from -8 mV to
* +8 mV over 80 cycles (0.2 mV a cycle), centred on the detector output level.
* Each step comes 4 ns before its clock edge, so with the 2.5 ns input time
* constant the decided edges see about 12 mV.
vpsrc  ipx    0      pwl(0 {vcm-0.01} 8n {vcm-0.01} 8.1n {vcm+0.01} 16n {vcm+0.01} 16.1n {vcm-0.01} 24n {vcm-0.01} 24.1n {vcm-0.004} 28n {vcm-0.004} 668n {vcm+0.004})
vnsrc  inx    0      pwl(0 {vcm+0.01} 8n {vcm+0.01} 8.1n {vcm-0.01} 16n {vcm-0.01} 16.1n {vcm+0.01} 24n {vcm+0.01} 24.1n {vcm+0.004} 28n {vcm+0.004} 668n {vcm-0.004})

* The detector hold nodes are 250 fF behind about 10 kOhm of follower output
* resistance, so the comparator sees the same kickback load here.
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
tran 2p 700n 0 10p
let half = mean(v(vdda)) / 2

* clock to output on the second and third edges, the slower one counts
meas tran tup   trig v(ck) val=$&half rise=1 td=10n targ v(out) val=$&half rise=1 td=10n
meas tran tdown trig v(ck) val=$&half rise=1 td=18n targ v(out) val=$&half fall=1 td=18n
let clk_to_out_ps = ((tup gt tdown) * tup + (tup le tdown) * tdown) * 1e12

* first rising output edge during the ramp, and the clock edge that made it.
* There the overdrive is under 0.2 mV, the slowest decision the logic sees.
let tflip = 1
meas tran tflip when v(out)=$&half rise=1 from=28n
let t_from = tflip - 8e-9
meas tran tck_flip when v(ck)=$&half rise=1 from=$&t_from
let flip_latency_ps = (tflip - tck_flip) * 1e12
let vdiff = v(inp) - v(inn)
meas tran dflip find vdiff at=$&tck_flip
let offset_mv = dflip * 1e3

echo "clk_to_out_ps = $&clk_to_out_ps"
echo "flip_latency_ps = $&flip_latency_ps"
echo "offset_mv = $&offset_mv"
.endc

.end
