* Mode change at 4 GHz in 1 ns windows, shared by the gain switch decks
.control
save v(rfout) v(ready) v(step_on)
tran 5p 151n 0 0.5n
set tran_plot = $curplot
meas tran ready_min min v(ready) from=60n to=151n
meas tran t_step when v(step_on)=0.9 cross=last
let step_ns = 1e9*(t_step - edge_at)
let step_late = t_step >= 110e-9
set step_late = "$&step_late"
echo "step_on_after_edge_ns = $&step_ns"
echo "ready_min_v = $&ready_min"

* 4 GHz gain in windows of 1 ns (four whole periods) from 101 ns, on a 2.5 ps grid
setplot new
let w = 2*3.14159265*4e9
let time = 101e-9 + vector(20000)*2.5e-12
setscale time
let out = interpolate({$tran_plot}.v(rfout))
let out_s = out*sin(w*time)
let out_c = out*cos(w*time)
let windows = 50
let gain = vector(50)*0
let index = 0
while index < windows
  let first = 400*index
  let last = first + 399
  let s = mean(out_s[first,last])
  let c = mean(out_c[first,last])
  let gain[index] = 20*log10(2*sqrt(s^2 + c^2)/emf_peak)
  let index = index + 1
end

* Window k spans 101 + k to 102 + k ns. GAIN_LOW's edge comes before the first
* window and STEP_ON moves after window 8, so the gain of windows 0 to 8 is the
* old mode's. The final gain is the mean of the last ten windows, and the
* settling time runs from the edge to the end of the last window outside 1 dB of
* it. Where STEP_ON moved before 110 ns, or the two halves of the last ten windows
* differ by more than 0.2 dB, no settling time is printed.
let start_ns = 101
let before = mean(gain[0,8])
let final = mean(gain[40,49])
let drift = abs(mean(gain[40,44]) - mean(gain[45,49]))
echo "final_drift_db = $&drift"
let switch_ns = 0
let index = 49
while index >= 9
  if abs(gain[index] - final) > 1
    let switch_ns = start_ns + index + 1 - 1e9*edge_at
    break
  end
  let index = index - 1
end
if $step_late eq 0
  echo "STEP_ON moved before the tone's windows"
else
  if drift > 0.2
    echo "the gain has not settled inside the bench"
  else
    echo "gain_switch_ns = $&switch_ns"
  end
end
let step_db = abs(before - final)
echo "gain_before_tran_db = $&before"
echo "gain_after_tran_db = $&final"
echo "gain_step_tran_db = $&step_db"

* gain against time for the datasheet
set window_plot = $curplot
setplot new
let time = 1e-9*(101.5 + vector(50))
setscale time
let gain_db = {$window_plot}.gain
set wr_singlescale
set wr_vecnames
wrdata gain_switch_curve.txt gain_db
.endc
