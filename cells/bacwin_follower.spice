* bacwin_follower
.subckt bacwin_follower IN OUT VFG VBIAS FAST_CHARGE VDD VSS

* input coupling, top plate on IN
* 0.5 pF against about 45 fF on GATE costs 0.7 dB in the divider.
XCC IN GATE sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* gate bias from VFG
* 5 kohm loads GATE far less than its capacitance does in band. With Cc it
* sets a 2.8 ns time constant, which the bypass below shortens at wake.
XRB VFG GATE VSS sky130_fd_pr__res_high_po w=0.69 l=9.5

* fast-charge bypass of R_B
* The terminals sit near VDD, so a pfet with its gate at 0 V conducts hard
* even at ss_cold. 4 um gives 0.73 kohm (0.86 kohm at ss_cold) for about 2 fF
* on GATE.
XMSW VFG FAST_CHARGE_B GATE VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch driver, minimum size because it drives only the switch gate
XMDN FAST_CHARGE_B FAST_CHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP FAST_CHARGE_B FAST_CHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower, source OUT on the inner strips
* 8 x 6 um holds the follower input near 40 fF at IN; at 3.7 mA it runs at 77 uA/um
* (gm/ID table nfet L=0.15: VGS 0.97 V, gm/ID 5.3, fT 49 GHz). The 3.7 mA buys gm = 20 mS,
* against 4.5 mS of mixer load at 4.8 GHz, so the follower itself costs about 0.6 dB. MF sits in an isolated
* p-well (deep n-well to VDD) with its body on OUT, so gmb does not load the
* output and RFOUT sits one VGS under VFG without body effect.
XMF VDD GATE OUT OUT sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=9.9 as=7.92 pd=63.3 ps=50.64 $ junctions as drawn, 0.33 um strips

* current sink, drain OUT on the inner strips
* 40 x 6 um at L = 0.5 sinks about 3.5 mA from VBIAS (gm/ID table nfet L=0.5:
* VGS 0.85 V, 14.3 uA/um, gm/gds 90). The long gate cuts the sink's output
* conductance by a factor of five against L = 0.15, which was 2 mS on OUT.
XMS OUT VBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=40 ad=39.6 as=43.56 pd=253.2 ps=278.52 $ junctions as drawn, two rows of 20

* VBIAS decoupling
* Cgd of MS would carry OUT onto VBIAS and make MS a second load of several
* mS above 1 GHz. 2 pF holds VBIAS to a few percent of that swing. It is the
* only capacitor on the diode node of the bias, so it is also most of the
* charge that the reference must deliver at wake-up.
XCBIAS VBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends
