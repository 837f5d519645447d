Bacwin ac: gain from the source EMF to the mixer load and S11, 3.2 to 4.8 GHz
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

X1 rfin rfout ibias bias_on fast_charge clamp_n vdd vss bacwin

.control
op
let rfout_dc = v(rfout)
let out_dc = v(x1.out)
let m2_vds = v(x1.out) - v(x1.xcore.d1)
let idd = -i(vdd)
let ibias_v = v(ibias)
let ibias_headroom = v(vdd) - v(ibias)
let iref_ua = -1e6*i(vrefrail) - 200
echo "rfout_dc_v = $&rfout_dc"
echo "out_dc_v = $&out_dc"
echo "m2_vds_v = $&m2_vds"
let idd_ma = idd*1e3
echo "idd_ma = $&idd_ma"
echo "ibias_v = $&ibias_v"
echo "ibias_headroom_v = $&ibias_headroom"
echo "iref_ua = $&iref_ua"
let vbias_v = v(x1.vbias)
echo "vbias_v = $&vbias_v"

ac lin 33 3.2e9 4.8e9
let gain_db = db(v(rfout)/v(emf))
let s11_db = db(2*v(rfin)/v(emf) - 1)
let gain_min = vecmin(gain_db)
let s11_max = vecmax(s11_db)
let gain_4g = gain_db[16]
echo "gain_min_db = $&gain_min"
echo "s11_max_db = $&s11_max"
echo "gain_4ghz_db = $&gain_4g"

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_curves.txt gain_db s11_db
.endc
.end
