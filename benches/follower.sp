Bacwin follower alone: gain from the core's load to the mixer at 4.8 GHz
.include cells/bacwin_follower.spice
.include cells/bacwin_decap.spice

* supply through a bond wire, decoupled as in the macro
VDD vdd_source 0 {vdd}
LBOND vdd_source vdd_wire 1n
RBOND vdd_wire vdd 0.1
XDECAP vdd 0 bacwin_decap

* the core's output: 118 ohm of load in parallel with 150 fF
VEMF emf 0 dc 0 ac 1
RCORE emf in 118
CCORE in 0 150f

* VFG from VDD through the bias's pfet, on
XGP vfg 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBIAS from a diode fed with 130 uA, which sets 3.7 mA in MS at tt
.param iref=130u
IREF vdd vbias {iref}
.csparam iref={iref}
XMREF vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.25 as=1.45 pd=6 ps=11.16

* fast charge off, through 50 ohm
VFC fc_src 0 0
RFC fc_src fast_charge 50

* mixer load
RMIX out 0 2k
CMIX out 0 100f

X1 in out vfg vbias fast_charge vdd 0 bacwin_follower

* MF's p-well to deep n-well junction, which extraction leaves out, at the drawn
* p-well of 37.985 um2 and 24.9 um
XDPW out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=37.985 perim=24.9

.control
save v(emf) v(in) v(out) v(vfg) v(vbias) i(vdd)
op
let out_dc = v(out)
let vfg_dc = v(vfg)
let vbias_dc = v(vbias)
let idd_ma = -i(vdd)*1e3
let sink_ma = idd_ma - iref*1e3
echo "out_dc_v = $&out_dc"
echo "vfg_dc_v = $&vfg_dc"
echo "vbias_dc_v = $&vbias_dc"
echo "idd_ma = $&idd_ma"
echo "sink_ma = $&sink_ma"

ac lin 9 3.2e9 4.8e9
let gain = db(v(out)/v(emf))
let gain_in = db(v(out)/v(in))
let gain_4g8 = gain[8]
let gain_in_4g8 = gain_in[8]
echo "gain_4g8_db = $&gain_4g8"
echo "gain_in_4g8_db = $&gain_in_4g8"
.endc
.end
