Bacwin wake: power-down, enable just after a clock edge, wake-up and power-down again
.include cells/bacwin.spice
.include benches/fixture.spice
.include benches/sequencer_cells.spice

* CLK rises at 10 ns and every 20 ns after. ENABLE rises 0.5 ns after the
* edge at 130 ns, so the first edge that counts is 19.5 ns later. On the routed
* cells an ENABLE up to about 0.5 ns before an edge misses that edge too (tt),
* which makes the wake up to 1 ns longer than here.
.param t_enable=130.5n t_disable=700n charge_cycles=7
.csparam enable_at={t_enable} first_edge={t_clk} period={t_period}

* The sequencer's cells switch at every clock edge, after which the plain
* trapezoidal rule rings from one time step to the next by up to 3% of the on
* current, peak to peak. A little damping stops it. Gear integration does not
* ring either, but stalls on picosecond steps after some edges and runs ten
* times longer.
.option xmu=0.45

X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

.control
save i(vdd) i(vseq) v(ready) v(clamp_n) v(x1.vbias) v(x1.vgate)
tran 0.1n 1000n 0 0.5n
let idd = -i(vdd)
let idd_seq = i(vseq)

* power-down before ENABLE, from the clamped start. The clock still runs, so
* the currents are averaged over whole periods with the edges well inside. At
* 0.5 ns steps the clock edges leave a few nA of error in these averages, on
* the high side against 20 ps steps.
meas tran idd_off_before avg idd from=85n to=125n
meas tran idd_seq_off_before avg idd_seq from=85n to=125n
meas tran vbias_off max v(x1.vbias) from=100n to=130n
meas tran vgate_off max v(x1.vgate) from=100n to=130n
meas tran clamp_n_off max v(clamp_n) from=100n to=130n

* READY and its count of clock cycles
meas tran t_ready when v(ready)=0.9 rise=1
let cycle_first = floor((enable_at - first_edge)/period)
let cycle_ready = floor((t_ready - first_edge)/period)
let ready_cycles = cycle_ready - cycle_first

* final on current, read 250 ns after READY, about twenty R_ISO*(Cdc+Cgs)
meas tran idd_final avg idd from=560n to=600n
let idd_macro = idd - idd_seq
meas tran idd_macro_final avg idd_macro from=560n to=600n

* last time the supply current lies outside 2% of its final value
let band = 0.02*idd_final
let index = length(time) - 1
while time[index] > 600e-9
  let index = index - 1
end
let last = index
let t_settle = 0
while index > 0
  if abs(idd[index] - idd_final) > band
    let t_settle = time[index]
    break
  end
  let index = index - 1
end

* the same for the macro alone, without the sequencer's switching
let index = last
let t_settle_macro = 0
while index > 0
  if abs(idd_macro[index] - idd_macro_final) > 0.02*idd_macro_final
    let t_settle_macro = time[index]
    break
  end
  let index = index - 1
end
let settle_macro_after_enable = 1e9*(t_settle_macro - enable_at)
if t_settle > t_ready
  let t_woken = t_settle
else
  let t_woken = t_ready
end
let wake = 1e9*(t_woken - enable_at)
let settle_after_enable = 1e9*(t_settle - enable_at)
let ready_after_enable = 1e9*(t_ready - enable_at)
let settle_after_ready = 1e9*(t_settle - t_ready)

* power-down after ENABLE falls
meas tran idd_off_after avg idd from=905n to=985n
meas tran idd_seq_off_after avg idd_seq from=905n to=985n
if idd_off_after > idd_off_before
  let idd_off = idd_off_after
  let idd_seq_off = idd_seq_off_after
else
  let idd_off = idd_off_before
  let idd_seq_off = idd_seq_off_before
end

let idd_on_ma = 1e3*idd_final
let idd_off_ua = 1e6*idd_off
let idd_off_before_ua = 1e6*idd_off_before
let idd_off_after_ua = 1e6*idd_off_after
let idd_seq_off_ua = 1e6*idd_seq_off
let vbias_off_mv = 1e3*vbias_off
let vgate_off_mv = 1e3*vgate_off
echo "wake_ns = $&wake"
echo "ready_ns = $&ready_after_enable"
echo "settle_ns = $&settle_after_enable"
echo "settle_macro_ns = $&settle_macro_after_enable"
echo "settle_after_ready_ns = $&settle_after_ready"
echo "ready_cycles = $&ready_cycles"
echo "idd_on_ma = $&idd_on_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_off_before_ua = $&idd_off_before_ua"
echo "idd_off_after_ua = $&idd_off_after_ua"
echo "idd_seq_off_ua = $&idd_seq_off_ua"
echo "vbias_off_mv = $&vbias_off_mv"
echo "vgate_off_mv = $&vgate_off_mv"
echo "clamp_n_off_v = $&clamp_n_off"

* supply current and READY for the datasheet, sampled every 0.5 ns
set wake_plot = $curplot
setplot new
let time = vector(2001)*0.5e-9
setscale time
let idd = interpolate({$wake_plot}.idd)
let ready = interpolate({$wake_plot}.v(ready))
set wr_singlescale
set wr_vecnames
wrdata wake_supply.txt idd ready
setplot $wake_plot

.endc
.end
