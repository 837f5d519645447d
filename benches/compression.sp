Bacwin compression: 4 GHz gain against available input power, input 1 dB compression point
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_on.spice

.param emf_amp=0.002 f_tone=4e9 t_tone=0

X1 rfin rfout ibias bias_on fast_charge clamp_n vdd vss bacwin

.control
save v(rfout) v(emf)
let p_dbm = vector(16)*2 - 40
let gain_db = p_dbm*0
let w = 2*3.14159265*4e9
let k = 0
while k < length(p_dbm)
  * EMF peak for the available power P from 50 ohm: sqrt(8*50*P)
  let amp = sqrt(8*50*1e-3*10^(p_dbm[k]/10))
  alterparam emf_amp = $&amp
  reset
  tran 5p 15n 0 10p
  let out_sin = v(rfout)*sin(w*time)
  let out_cos = v(rfout)*cos(w*time)
  meas tran out_s integ out_sin from=5n to=15n
  meas tran out_c integ out_cos from=5n to=15n
  let gain_tmp = 20*log10(sqrt(out_s^2 + out_c^2)/(amp*5e-9))
  set gain_str = $&gain_tmp
  destroy $curplot
  setplot const
  let gain_db[k] = $gain_str
  let k = k + 1
end
print p_dbm gain_db

* first power at which the gain is 1 dB under its small-signal value
let target = gain_db[0] - 1
let k = 1
let found = 0
while k < length(p_dbm)
  if gain_db[k] < target
    let frac = (gain_db[k-1] - target)/(gain_db[k-1] - gain_db[k])
    let ip1db = p_dbm[k-1] + frac*(p_dbm[k] - p_dbm[k-1])
    let found = 1
    break
  end
  let k = k + 1
end
let gain_ss = gain_db[0]
echo "gain_small_signal_db = $&gain_ss"
if found > 0
  echo "ip1db_dbm = $&ip1db"
else
  echo "no 1 dB compression below -10 dBm"
end
.endc
.end
