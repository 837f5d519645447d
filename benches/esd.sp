Bacwin ESD: pad voltage of the ESD pair alone with 10 mA forced into and out of the pad
* The shunt inductor of the input match would carry this current by itself and
* hide the pair, so the pair is driven alone with the bond pad. The route from the
* bond pad to the pair is estimated at 1 ohm, which neither the schematic nor the
* capacitance-only extraction carries.
.include cells/bacwin_esd.spice

* supply through a bond wire, as in the macro's other benches
VDD vdd_source 0 {vdd}
LBOND vdd_source vdd_wire 1n
RBOND vdd_wire vdd 0.1
CPAD pad 0 80f
RROUTE pad pad_esd 1
XESD pad_esd vdd 0 bacwin_esd
IPAD 0 pad dc 10m

.control
op
let pad_above_vdd_v = v(pad) - v(vdd)
set above = $&pad_above_vdd_v
destroy all
alter IPAD dc = -10m
op
let pad_below_vss_v = -v(pad)
echo "pad_above_vdd_v = $above"
echo "pad_below_vss_v = $&pad_below_vss_v"
.endc
.end
