Bacwin ESD: pad voltage with 10 mA forced into and out of RFIN
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

* the pad is driven here, so the fixture's source branch is left open
.param r_source=1e12

X1 rfin rfout ibias bias_on fast_charge clamp_n vdd 0 bacwin
IPAD 0 rfin dc 10m

.control
op
let pad_above_vdd_v = v(rfin) - v(vdd)
set above = $&pad_above_vdd_v
destroy all
alter IPAD dc = -10m
op
let pad_below_vss_v = -v(rfin)
echo "pad_above_vdd_v = $above"
echo "pad_below_vss_v = $&pad_below_vss_v"
.endc
.end
