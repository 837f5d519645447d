* Sequencer driving the macro's control pins
.include bacwin_seq.spice
XSEQ clk rst_n enable gain_low cc3 cc2 cc1 cc0 bias_on fast_charge ready clamp_n step_on vdd vss
+ bacwin_seq
