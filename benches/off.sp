Bacwin power-down: supply current with the controls held clamped, without the sequencer
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/controls_off.spice

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

* Every block is clamped and no latch is present, so the operating point is the
* static power-down state. The wake bench's idd_off adds the sequencer's cells.
.control
op
let idd_off_static_ua = -1e6*i(vdd)
echo "idd_off_static_ua = $&idd_off_static_ua"
.endc
.end
