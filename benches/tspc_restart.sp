Osarq TSPC divider restart phase sweep
* ------------------------------------------------------------------------------
* tspc_restart.sp    Restart release swept across one CK0 period
* ------------------------------------------------------------------------------

.option method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdig     vddd   0  {vdd}
Vbench   vddb   0  {vdd}

* ------------------------------------------------------------------------------
* CK0, 2 GHz, and restart pulses
* ------------------------------------------------------------------------------

Vck      ck_src   0  pulse({vdd} 0 0.2n 30p 30p 220p 500p)
Xck      ck       ck_src   vddb  0  sg13g2_inv_2

* One case every 21 CK0 periods plus 5 ps, so each release lands 5 ps later in
* the CK0 cycle than the one before. Restart is high for 1.5 ns in every case.
.param case_period = 10.505n
Vrst     rst_src  0  pulse({vdd} 0 0.5n 30p 30p 1.5n {case_period})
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
let cases = 100
let tstop = 0.6n + cases * 10.505n
tran 5p $&tstop 0 10p
let vh = v(vddd)[0] / 2

* first FB rising edge of each case, in the frame of the case's own start
let first = vector(cases)
let late = vector(cases)
let k = 0
while k < cases
  let t_case = k * 10.505n
  let t_release = -1
  let t_first = -1
  meas tran t_release when v(restart)=$&vh fall=1 td=$&t_case
  meas tran t_first when v(fb)=$&vh rise=1 td=$&t_release
  if t_release < 0 or t_first < t_release or t_first > t_case + 10.505n
    echo "error: no first FB edge in case" $&k
    quit 1
  end
  let first[k] = t_first - t_case
  let late[k] = (t_first - t_release) / 500p
  let k = k + 1
end

* every case must land on one of two adjacent CK0 edges
let first_edge_spread_ps = (vecmax(first) - vecmin(first)) * 1e12
let jumps = 0
let k = 1
while k < cases
  if abs(first[k] - first[k-1]) > 250p
    let jumps = jumps + 1
  end
  let k = k + 1
end
let first_edge_cycles_min = vecmin(late)
let first_edge_cycles_max = vecmax(late)
echo "cases = $&cases"
echo "first_edge_spread_ps = $&first_edge_spread_ps"
echo "edge_jumps = $&jumps"
echo "first_edge_cycles_min = $&first_edge_cycles_min"
echo "first_edge_cycles_max = $&first_edge_cycles_max"
.endc

.end
