Bacwin gain switch from low to high gain: GAIN_LOW falls with READY high, 4 GHz tone gain in 1 ns windows
.include cells/bacwin.spice
.include benches/fixture.spice

* The sequencer passes GAIN_LOW to STEP_ON and raises READY, while the bias
* controls that it would give after its wake are held by ideal sources, so the
* analog blocks start from their on operating point. The wake itself is the
* function benches' case.
.include benches/bacwin_seq.spice
XSEQ clk rst_n enable gain_low cc3 cc2 cc1 cc0 seq_bias_on seq_fast_charge ready seq_clamp_n step_on vdd vss
+ bacwin_seq
VBON bon_src 0 {vdd}
RBON bon_src bias_on 50
VFC fc_src 0 0
RFC fc_src fast_charge 50
VCLN cln_src 0 {vdd}
RCLN cln_src clamp_n 50

* With the bias held on, CHARGE_CYCLES of 0 lets READY rise at the second CLK
* edge after ENABLE, at 50 ns. GAIN_LOW is high from the start, so STEP_ON rises
* with BIAS_ON at 50 ns. GAIN_LOW falls at 70.6 ns, just after the CLK edge at
* 70 ns, which is the slowest phase: its first synchroniser edge comes at 90 ns
* and STEP_ON falls at 110 ns. The tone starts at 100.5 ns. -30 dBm available
* from 50 ohm is an EMF of 20 mV peak.
.param t_enable=10.5n charge_cycles=0 emf_amp=0.02 f_tone=4e9 t_tone=100.5n
.param gain_low_start=1 t_gain_first=70.6n t_gain_second=1
.csparam emf_peak={emf_amp} edge_at={t_gain_first}

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

.include benches/gain_switch_measure.spice
.end
