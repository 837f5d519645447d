Bacwin gain switch: GAIN_LOW raised and lowered with READY high, 4 GHz tone gain in 1 ns windows
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/sequencer.spice

* ENABLE rises just after the CLK edge at 10 ns, so READY comes at 190 ns. The tone
* starts at 200.5 ns. GAIN_LOW rises at 221 ns and falls at 301 ns, each while CLK
* is low, so its first synchroniser edge comes 9 ns later and STEP_ON moves one
* period after that. -30 dBm available from 50 ohm is an EMF of 20 mV peak.
.param t_enable=10.5n charge_cycles=7 emf_amp=0.02 f_tone=4e9 t_tone=200.5n
.param t_gain_first=221n t_gain_second=301n
.csparam emf_peak={emf_amp} first_at={t_gain_first} second_at={t_gain_second}

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

.control
save v(rfout) v(ready) v(step_on)
tran 5p 381n 0 0.5n
set tran_plot = $curplot
meas tran ready_min min v(ready) from=200n to=381n
meas tran t_step_on when v(step_on)=0.9 rise=1
meas tran t_step_off when v(step_on)=0.9 fall=1
let step_on_ns = 1e9*(t_step_on - first_at)
let step_off_ns = 1e9*(t_step_off - second_at)
echo "step_on_after_edge_ns = $&step_on_ns"
echo "step_off_after_edge_ns = $&step_off_ns"
echo "ready_min_v = $&ready_min"

* 4 GHz gain in windows of 1 ns (four whole periods) from 201 ns, on a 2.5 ps grid
setplot new
let w = 2*3.14159265*4e9
let time = 201e-9 + vector(72000)*2.5e-12
setscale time
let out = interpolate({$tran_plot}.v(rfout))
let out_s = out*sin(w*time)
let out_c = out*cos(w*time)
let windows = 180
let gain = vector(180)*0
let index = 0
while index < windows
  let first = 400*index
  let last = first + 399
  let s = mean(out_s[first,last])
  let c = mean(out_c[first,last])
  let gain[index] = 20*log10(2*sqrt(s^2 + c^2)/emf_peak)
  let index = index + 1
end

* Window k spans 201 + k to 202 + k ns. The final gain of each mode is the mean over
* the last ten windows before the next edge or the end, and the settling time runs
* from the edge to the end of the last window outside 1 dB of it. Where the two
* halves of those ten windows differ by more than 0.2 dB, the gain has not settled
* inside the bench, and no settling time is printed.
let start_ns = 201
let high_before = mean(gain[10,19])
let low_final = mean(gain[90,99])
let high_final = mean(gain[170,179])
let low_drift = abs(mean(gain[90,94]) - mean(gain[95,99]))
let high_drift = abs(mean(gain[170,174]) - mean(gain[175,179]))
echo "low_final_drift_db = $&low_drift"
echo "high_final_drift_db = $&high_drift"

let down_ns = 0
let index = 99
while index >= 20
  if abs(gain[index] - low_final) > 1
    let down_ns = start_ns + index + 1 - 1e9*first_at
    break
  end
  let index = index - 1
end
let up_ns = 0
let index = 179
while index >= 100
  if abs(gain[index] - high_final) > 1
    let up_ns = start_ns + index + 1 - 1e9*second_at
    break
  end
  let index = index - 1
end
if down_ns > up_ns
  let switch_ns = down_ns
else
  let switch_ns = up_ns
end
if low_drift > 0.2 | high_drift > 0.2
  echo "the gain has not settled inside the bench"
else
  echo "gain_switch_ns = $&switch_ns"
end
let step_db = high_final - low_final
echo "gain_switch_down_ns = $&down_ns"
echo "gain_switch_up_ns = $&up_ns"
echo "gain_high_tran_db = $&high_before"
echo "gain_low_tran_db = $&low_final"
echo "gain_high_again_tran_db = $&high_final"
echo "gain_step_tran_db = $&step_db"

* gain against time for the datasheet
set window_plot = $curplot
setplot new
let time = 1e-9*(201.5 + vector(180))
setscale time
let gain_db = {$window_plot}.gain
set wr_singlescale
set wr_vecnames
wrdata gain_switch_curve.txt gain_db
.endc
.end
