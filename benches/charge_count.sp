Bacwin charge count: the least CHARGE_CYCLES for which the supply current settles by READY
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
save i(vdd) i(vseq) v(ready)

* the macro's final on current, read well after READY, without the sequencer's
* own current
tran 0.1n 600n 0 0.5n
let idd_macro = -i(vdd) - i(vseq)
meas tran idd_macro_final avg idd_macro from=560n to=600n
let idd_macro_final_ma = 1e3*idd_macro_final
echo "idd_macro_final_ma = $&idd_macro_final_ma"
set idd_final_str = $&idd_macro_final

* Least count that settles: the supply current, averaged over one clock period,
* stays within 2% of its final value from READY, which it leaves out, to 80 ns
* after it. A longer count only charges the bias further, so the counts 0 to 7 are
* bisected, which takes three runs, and 8 stands for none. The sequencer's own
* current is left out, and the average is taken because the bond wire and the
* decoupling pass the sequencer's edge currents to the supply late and spread out,
* so the instantaneous difference of the two currents swings by a few percent at
* each edge while the charge per period stays the sequencer's own. The wake
* bench's wake_ns keeps the whole instantaneous current.
setplot const
let low = 0
let high = 8
while low < high
  let count = floor((low + high)/2)
  alterparam charge_cycles = $&count
  reset
  let t_stop = enable_at + (count + 3)*period + 60e-9
  tran 0.1n $&t_stop 0 0.5n
  let idd_now = -i(vdd) - i(vseq)
  let t_ready_n = 0
  meas tran t_ready_n when v(ready)=0.9 rise=1
  let outside = 0
  let window = t_ready_n + 1e-9
  while window + period <= t_stop
    let window_end = window + period
    let idd_window = 0
    meas tran idd_window avg idd_now from=$&window to=$&window_end
    if abs(idd_window - $idd_final_str) > 0.02*$idd_final_str
      let outside = 1
      break
    end
    let window = window + 5e-9
  end
  set outside_str = $&outside
  destroy $curplot
  setplot const
  if $outside_str = 0
    let high = count
  else
    let low = count + 1
  end
end
let least_count = high
if high > 7
  let least_count = -1
end
echo "least_charge_cycles = $&least_count"
.endc
.end
