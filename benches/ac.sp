Bacwin ac: gain from the source EMF to the mixer load and S11, 3.2 to 4.8 GHz
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

* M1/IBIAS as cells/bacwin_core.spice states it, midway between the corners' least and
* greatest nominal ratios (54.53 at ss_cold, 57.40 at ff_hot, extracted blocks)
.param design_ratio=56.0
.csparam ratio_stated={design_ratio}

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

.control
op
let rfout_dc = v(rfout)
let out_dc = v(x1.out)
let m2_vds = v(x1.out) - v(x1.xcore.d1)
let idd = -i(vdd)
let ibias_v = v(ibias)
let ibias_headroom = v(vdd) - v(ibias)
echo "rfout_dc_v = $&rfout_dc"
echo "out_dc_v = $&out_dc"
echo "m2_vds_v = $&m2_vds"
let idd_ma = idd*1e3
echo "idd_ma = $&idd_ma"
echo "ibias_v = $&ibias_v"
echo "ibias_headroom_v = $&ibias_headroom"
let vbias_v = v(x1.vbias)
echo "vbias_v = $&vbias_v"

* M1's current is the current in Ls, and IBIAS the current into the pin
let m1_ma = 1e3*l.x1.xls.l1#branch
let ibias_ua = 1e6*i(vibias)
let m1_over_ibias = 1e3*m1_ma/ibias_ua
let mirror_ratio = m1_over_ibias/ratio_stated
echo "m1_ma = $&m1_ma"
echo "ibias_ua = $&ibias_ua"
echo "m1_over_ibias = $&m1_over_ibias"
echo "mirror_ratio = $&mirror_ratio"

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
