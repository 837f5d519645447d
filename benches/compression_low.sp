Bacwin compression in the low-gain mode: 4 GHz gain against available input power, input 1 dB compression point
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_low.spice

.param emf_amp=0.002 f_tone=4e9 t_tone=0
.csparam p_start=-14 p_last=2

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

.include benches/compression_search.spice
.end
