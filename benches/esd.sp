Bacwin ESD: pad voltage with 10 mA forced into and out of RFIN
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

* the pad is driven here, so the fixture's source branch is left open
.param r_source=1e12

X1 rfin rfout ibias bias_on fast_charge clamp_n vdd 0 bacwin
VPAD rfin 0 dc 0

.control
* The pad voltage is swept and read where the pad current is 10 mA either
* way, which is the same operating point as a forced current.
dc VPAD -1.5 3.5 1m
meas dc pad_high find v(rfin) when i(vpad)=-10m
meas dc pad_low find v(rfin) when i(vpad)=10m
let pad_above_vdd_v = pad_high - v(vdd)[0]
let pad_below_vss_v = -pad_low
echo "pad_above_vdd_v = $&pad_above_vdd_v"
echo "pad_below_vss_v = $&pad_below_vss_v"
.endc
.end
