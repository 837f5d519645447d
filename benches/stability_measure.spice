* Rollett K and delta from 0.1 to 20 GHz, shared by the stability decks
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

* A linear grid for the band and above, then a logarithmic one, which puts 100
* points a decade under 1 GHz, where the bond wire and the decoupling resonate.
sp dec 100 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min_log = vecmin(k)
let delta_max_log = vecmax(mag(delta))
set k_min_log_str = $&k_min_log
set delta_max_log_str = $&delta_max_log

sp lin 400 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(mag(delta))
if $k_min_log_str < k_min
  let k_min = $k_min_log_str
end
if $delta_max_log_str > delta_max
  let delta_max = $delta_max_log_str
end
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
