Bacwin function: whole circuit woken by the sequencer, then a 4 GHz tone at -30 dBm
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/sequencer.spice

* READY is due at the CLK edge at 310 ns (edge 2 + 7 after ENABLE). The tone
* starts there, and its gain is taken over the 20 ns that follow.
* -30 dBm available from 50 ohm is an EMF of 20 mV peak.
.param t_enable=130.5n charge_cycles=7 emf_amp=0.02 f_tone=4e9 t_tone=310.5n
.csparam tone_at={t_tone}

X1 rfin rfout ibias bias_on fast_charge clamp_n vdd vss bacwin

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
.end
