Bacwin bias alone: IBIAS headroom and the bias voltages with the controls on
.include cells/bacwin_bias.spice
.include benches/controls_on.spice

* supply through a bond wire
VDD vdd_source 0 {vdd}
LBOND vdd_source vdd_wire 1n
RBOND vdd_wire vdd 0.1

* reference for IBIAS, as in the fixture
.include benches/reference.spice

* mirror reference and its cascode replica, which sit in the core beside M1
XMREF ref_low vbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.25 as=1.45 pd=6 ps=11.16
XMRC vbias vcas ref_low 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=1.65 pd=5.66 ps=11.32

* core loads: VCAS decoupling, and R_ISO with the DC block on VGATE
XCCAS vcas 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRISO vbias vgate 0 sky130_fd_pr__res_high_po w=0.35 l=4.0
XCDC vgate 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* follower loads: VBIAS decoupling, and R_B into the follower's gate
XCBIAS vbias 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XRB vfg fgate 0 sky130_fd_pr__res_high_po w=0.69 l=9.5
XCC fgate 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

X1 ibias bias_on fast_charge clamp_n vbias vcas vfg vgate vdd 0 bacwin_bias

.control
save v(vdd) v(ibias) v(vbias) v(vcas) v(vfg) v(vgate) i(vdd) i(vrefrail)
op
let ibias_headroom = v(vdd) - v(ibias)
let vbias_dc = v(vbias)
let vcas_dc = v(vcas)
let vfg_dc = v(vfg)
let vgate_dc = v(vgate)
let iref_ua = -1e6*i(vrefrail) - 200
let idd_ua = -1e6*i(vdd)
echo "ibias_headroom_v = $&ibias_headroom"
echo "vbias_v = $&vbias_dc"
echo "vcas_v = $&vcas_dc"
echo "vfg_v = $&vfg_dc"
echo "vgate_v = $&vgate_dc"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
