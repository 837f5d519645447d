Bacwin noise: noise figure at the mixer load, source at 290 K, 3.2 to 4.8 GHz
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

.control
* The source resistor is noiseless, so inoise is the circuit's own noise
* referred to the EMF, and the 290 K source noise is added here.
noise v(rfout) VEMF lin 33 3.2e9 4.8e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf_db)
let nf_4g = nf_db[16]
echo "nf_max_db = $&nf_max"
echo "nf_4ghz_db = $&nf_4g"

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt nf_db
.endc
.end
