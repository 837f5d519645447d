* 4 GHz tone gain after the wake, shared by the function decks
.control
save v(rfout) v(emf) v(ready)

* The wake runs at the wake bench's largest step of 0.5 ns. In the tone window
* the tone's own truncation error sets the step, so no smaller limit is given.
tran 5p 332.5n 0 0.5n
meas tran t_ready when v(ready)=0.9 rise=1
let tone_lag = 1e9*abs(tone_at - t_ready)

* 4 GHz component over whole cycles of the window
let w = 2*3.14159265*4e9
let out_sin = v(rfout)*sin(w*time)
let out_cos = v(rfout)*cos(w*time)
let emf_sin = v(emf)*sin(w*time)
let emf_cos = v(emf)*cos(w*time)
meas tran out_s integ out_sin from=312.5n to=332.5n
meas tran out_c integ out_cos from=312.5n to=332.5n
meas tran emf_s integ emf_sin from=312.5n to=332.5n
meas tran emf_c integ emf_cos from=312.5n to=332.5n
let out_amp = sqrt(out_s^2 + out_c^2)
let emf_amp = sqrt(emf_s^2 + emf_c^2)
let gain = 20*log10(out_amp/emf_amp)
let ready_ns = 1e9*t_ready
echo "gain_db = $&gain"
echo "ready_ns = $&ready_ns"
echo "tone_after_ready_ns = $&tone_lag"
.endc
