Osarq TSPC divide-by-16 functional bench
* ------------------------------------------------------------------------------
* tspc.sp    Divider frequency, duty, restart latency and current
* ------------------------------------------------------------------------------

.option method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdig     vddd   0  {vdd}
Vbench   vddb   0  {vdd}

* ------------------------------------------------------------------------------
* CK0, 2 GHz, and restart
* ------------------------------------------------------------------------------

Vck      ck_src   0  pulse({vdd} 0 0.2n 30p 30p 220p 500p)
Xck      ck       ck_src   vddb  0  sg13g2_inv_2

* released 2.1 ns in, between a CK0 falling and rising edge
Vrst     rst_src  0  pwl(0 0 2.1n 0 2.13n {vdd})
Xrst     restart  rst_src  vddb  0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

Xdut     ck  restart  fb  vddd  0  tspc_div16

* retimer FB input and an estimated 50 um route
Xload    fb_load  fb  vddb  0  sg13g2_inv_1
Cfb      fb  0  5f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 5p 28n 0 10p
let vh = v(vddd)[0] / 2
let t_release = -1
let t_first = -1
let t_second = -1
let t_third = -1
let t_fall = -1
meas tran t_release when v(restart)=$&vh fall=1
meas tran t_first when v(fb)=$&vh rise=1 td=$&t_release
meas tran t_second when v(fb)=$&vh rise=2 td=$&t_release
meas tran t_third when v(fb)=$&vh rise=3 td=$&t_release
meas tran t_fall when v(fb)=$&vh fall=1 td=$&t_second
if t_release < 0 or t_first < 0 or t_second < 0 or t_third < 0 or t_fall < 0
  echo "error: FB edges missing after restart"
  quit 1
end
if t_fall > t_third
  echo "error: FB falling edge out of order"
  quit 1
end
meas tran i_avg avg i(Vdig) from=$&t_second to=$&t_third
let fb_mhz = 1e-6 / (t_third - t_second)
let fb_duty_pct = 100 * (t_fall - t_second) / (t_third - t_second)
let first_edge_cycles = (t_first - t_release) / 500p
let idd_ua = -i_avg * 1e6
echo "fb_mhz = $&fb_mhz"
echo "fb_duty_pct = $&fb_duty_pct"
echo "first_edge_cycles = $&first_edge_cycles"
echo "idd_ua = $&idd_ua"
.endc

.end
