Bacwin stability: Rollett K and delta, 50 ohm ports at RFIN and RFOUT, 0.1 to 20 GHz
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

* port 1 replaces the source, so the fixture's EMF branch is left open
.param r_source=1e12

X1 rfin rfout ibias bias_on fast_charge clamp_n vdd 0 bacwin

VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50

* Port 2 goes through a DC block, so its 50 ohm does not load the follower's
* bias. The mixer load stays on RFOUT directly.
RP2 rfout p2c 1m
CP2 p2c p2 1u
VP2 p2 0 dc 0 ac 1 portnum 2 z0 50

.control
op
let rfout_tmp = v(rfout)
set rfout_ports = $&rfout_tmp
destroy all
alter RP2 = 1e12
op
let rfout_tmp = v(rfout)
set rfout_open = $&rfout_tmp
destroy all
alter RP2 = 1m
let shift_mv = 1e3*abs($rfout_ports - $rfout_open)
echo "rfout_dc_v = $rfout_open"
echo "rfout_dc_shift_mv = $&shift_mv"

sp lin 400 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
let s21_max = vecmax(db(s_2_1))
let s12_max = vecmax(db(s_1_2))
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
echo "s21_max_db = $&s21_max"
echo "s12_max_db = $&s12_max"

* curves for the datasheet
set wr_singlescale
set wr_vecnames
let delta_mag = mag(delta)
wrdata stability_curves.txt k delta_mag
.endc
.end
