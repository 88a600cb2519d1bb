peak detector input load and attenuation at 4 GHz
* ------------------------------------------------------------------------------
* peakdet_load.sp    Detector load on each tank node, small signal
* ------------------------------------------------------------------------------

.param vcm = 0.6

vsup   vdda   0      {vdd}
vrst   rst    0      0
vlow   low    0      0

* inp is driven alone, inn held at the tank common mode
vinp   inp    0      dc {vcm} ac 1
vinn   inn    0      {vcm}
xpd    inp    inn    vpk    vref   rst    low    vdda   0      peakdet

.control
set num_threads=1
op
ac lin 3 3.9g 4.1g
let y = -i(vinp)
let c_in = imag(y) / (2 * pi * frequency)
let r_in = 1 / real(y)
let gain = abs(v(xpd.ga))
meas ac load_ff find c_in at=4g
meas ac load_kohm find r_in at=4g
meas ac attenuation find gain at=4g
let input_load_ff = load_ff * 1e15
let input_load_kohm = load_kohm * 1e-3
echo "input_load_ff = $&input_load_ff"
echo "input_load_kohm = $&input_load_kohm"
echo "attenuation = $&attenuation"
.endc

.end
