Bacwin low-gain step: gain, S11 and noise figure in both modes, 3.2 to 4.8 GHz, and the supply current
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

.csparam vdd_level={vdd}

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

.control
* high-gain mode
op
let idd_high = -i(vdd)
set idd_high_str = $&idd_high
ac lin 33 3.2e9 4.8e9
let gain_high = db(v(rfout)/v(emf))
set high_plot = $curplot

* low-gain mode
alter vstep dc = vdd_level
op
let idd_low = -i(vdd)
let out_low_dc = v(x1.out)
let d1_low_dc = v(x1.xcore.d1)
let idd_step_ma = 1e3*(idd_low - $idd_high_str)
let idd_high_ma = 1e3*$idd_high_str
echo "idd_high_ma = $&idd_high_ma"
echo "idd_step_ma = $&idd_step_ma"
echo "out_low_dc_v = $&out_low_dc"
echo "d1_low_dc_v = $&d1_low_dc"

ac lin 33 3.2e9 4.8e9
let gain_db = db(v(rfout)/v(emf))
let s11_db = db(2*v(rfin)/v(emf) - 1)
let step_db = {$high_plot}.gain_high - gain_db
let step_min = vecmin(step_db)
let step_max = vecmax(step_db)
let gain_min = vecmin(gain_db)
let s11_max = vecmax(s11_db)
let gain_4g = gain_db[16]
let step_4g = step_db[16]
echo "gain_step_min_db = $&step_min"
echo "gain_step_max_db = $&step_max"
echo "gain_step_4ghz_db = $&step_4g"
echo "gain_low_min_db = $&gain_min"
echo "gain_low_4ghz_db = $&gain_4g"
echo "s11_low_max_db = $&s11_max"
set wr_singlescale
set wr_vecnames
wrdata low_curves.txt gain_db s11_db

* The source resistor is noiseless, so inoise is the circuit's own noise
* referred to the EMF, and the 290 K source noise is added here.
* The spectra are in the plot before the integrated one that noise leaves current.
noise v(rfout) VEMF lin 33 3.2e9 4.8e9
setplot previous
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf_db)
let nf_4g = nf_db[16]
echo "nf_low_max_db = $&nf_max"
echo "nf_low_4ghz_db = $&nf_4g"
wrdata low_noise_curve.txt nf_db
.endc
.end
