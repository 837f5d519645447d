Bacwin function: whole circuit woken by the sequencer, then a 4 GHz tone at -30 dBm
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/sequencer.spice

* READY is due at the CLK edge at 310 ns (edge 2 + 7 after ENABLE). The tone
* starts there, and its gain is taken over the 20 ns that follow.
* -30 dBm available from 50 ohm is an EMF of 20 mV peak.
.param t_enable=130.5n charge_cycles=7 emf_amp=0.02 f_tone=4e9 t_tone=310.5n
.csparam tone_at={t_tone}

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

.include benches/function_measure.spice
.end
