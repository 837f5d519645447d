Bacwin wake count: READY at CHARGE_CYCLES 5, which shows the bit order
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/sequencer_cells.spice

* ENABLE as in the wake bench, 0.5 ns after the clock edge at 130 ns
.param t_enable=130.5n t_disable=700n charge_cycles=5
.csparam enable_at={t_enable} first_edge={t_clk} period={t_period}

* as in the wake bench, against step-to-step ringing after the clock edges
.option xmu=0.45

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

.control
save v(ready)

* The count is checked at 5, which a reversed vector would turn into 10. READY
* rises about 271 ns into the run.
tran 0.1n 320n 0 0.5n
meas tran t_ready_5 when v(ready)=0.9 rise=1
let ready_cycles_5 = floor((t_ready_5 - first_edge)/period) - floor((enable_at - first_edge)/period)
echo "ready_cycles_5 = $&ready_cycles_5"
.endc
.end
