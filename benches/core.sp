Bacwin core alone: gain at 4.8 GHz from a 50 ohm source through Lg to OUT, in both gain modes
.include cells/bacwin_inductor.spice
.include cells/bacwin_core.spice
.include cells/bacwin_decap.spice

* supply through a bond wire, decoupled as in the macro, and the core's share of it
* through the load inductor
VDD vdd_source 0 {vdd}
LBOND vdd_source vdd_wire 1n
RBOND vdd_wire vdd 0.1
XDECAP vdd 0 bacwin_decap
VLD vdd vdd_core 0
XLPK vdd_core ld bacwin_inductor l=5.5n

* source, bond pad, Lg and Ls as the top level has them
VEMF emf 0 dc 0 ac 1
RSRC emf pad 50 noisy=0
CPAD pad 0 80f
XLG pad in bacwin_inductor l=3.147n
XLS src 0 bacwin_inductor l=0.25n

* the bias block's pre-mirror, 12 times IBIAS, into the core's own M_REF
IREF vdd vbias 1.2m

* cascode gate, 1.31 V at 1.8 V
RCTOP vdd vcas 5k
RCBOT vcas 0 13.4k

* follower input
CFOL out 0 45f

* high-gain mode first, then STEP_ON at VDD
VSTEP step_on 0 0

X1 in src out ld vbias vgate vcas step_on vdd 0 bacwin_core

.control
op
let core_ma = i(vld)*1e3
let ratio = i(vld)/@iref[dc]
let out_dc = v(out)
let d1_dc = v(x1.d1)
let ref_low_dc = v(x1.ref_low)
set vdd_now = "$&v(vdd)"
echo "core_ma = $&core_ma"
echo "out_dc_v = $&out_dc"
echo "d1_dc_v = $&d1_dc"
echo "ref_low_dc_v = $&ref_low_dc"
echo "mirror_ratio = $&ratio"

ac lin 1 4.8e9 4.8e9
let gain_4g8 = db(v(out)/v(emf))
echo "gain_4g8_db = $&gain_4g8"
set gain_high = $&gain_4g8

alter @vstep[dc] = $vdd_now
op
let core_low_ma = i(vld)*1e3
echo "core_low_ma = $&core_low_ma"
ac lin 1 4.8e9 4.8e9
let gain_low_4g8 = db(v(out)/v(emf))
let step_4g8 = $gain_high - gain_low_4g8
echo "gain_low_4g8_db = $&gain_low_4g8"
echo "step_4g8_db = $&step_4g8"
.endc
.end
