* bacwin_core
.subckt bacwin_core IN SRC OUT LD VBIAS VGATE VCAS VDD VSS

* DC block and gate feed
* 2.0 pF is 20 ohm at 4 GHz, which Lg absorbs; it is a third of the charge that the wake
* must deliver, so it is no larger. Bottom plate on IN, where the pad capacitance sits.
XCDC VGATE IN sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* R_ISO 5 kohm: about 0.1 dB of NF, R_ISO*(Cdc+Cgs) = 17 ns, bypassed in fast charge
XRISO VBIAS VGATE VSS sky130_fd_pr__res_high_po w=0.35 l=4.0

* input device
* M1 120 x 2.5 um, L=0.15, at 18 uA/um (gm/ID table nfet L=0.15: 21 uA/um at VGS 0.80 V, gm/ID 10.7,
* fT 29 GHz). The width sets Cgs = 0.24 pF and Cgd = 0.074 pF (op at tt, 5.45 mA, gm 61 mS). Its
* 5.5 mA buys the gm that the gain at 4.8 GHz needs at the highest gm/ID the match allows; more current
* at this width lowers gm/ID and, with ID*R_L held by headroom, the gain.
* Junctions as drawn: two rows of 60 on 0.33 um strips, the outer source strips shared with the dummies.
XM1 D1 VGATE SRC VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=120 ad=49.5 as=49.5 pd=339.6 ps=339.6

* cascode
* M2 80 x 2.5 um at 27 uA/um (gm/ID table nfet L=0.15: 31 uA/um, gm/ID 9.0), two thirds of M1. A third of M1 left the
* cascode node swinging at twice the gate, so Cgd Miller and gds of M1 cost 1 dB; drains shared in pairs.
* Junctions as drawn: one row of 80 on 0.33 um strips, the outer source strips shared with the dummies.
XM2 OUT VCAS D1 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=80 ad=33 as=33 pd=226.4 ps=226.4

* end dummies
* One finger at each end of every row, gate and outer strip on VSS. They are real devices
* here, because Magic gives a dummy with both strips on one net that net's whole junction
* area again, which put 85 um2 more on D1. Their inner strips are M1's and M2's own.
XDM1 SRC VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=0 as=3.3 pd=0 ps=22.64
XDM2 D1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0 as=1.65 pd=0 ps=11.32

* mirror reference and its cascode replica
* M_REF is two of M1's 120 fingers, so M1 mirrors it at 1:60. XMRC is two M2 fingers and holds
* REF_LOW where M2 holds D1, because at L = 0.15 the current moves by 28% between VDS of 0.35 and 0.78 V.
* Junctions as drawn: each outer strip is half the device's and half the next dummy's.
XMREF REF_LOW VBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=0.825 pd=5.66 ps=5.66
XMRC VBIAS VCAS REF_LOW VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=0.825 pd=5.66 ps=5.66

* reference dummies
* M_REF sits in a diffusion of 16 dummy fingers on each side (sa and sb of 8.0 and 8.5 um), because
* the kit's BSIM4 stress model puts 15% on the mirror ratio with one dummy a side (sa and sb of 0.8
* and 1.3 um) against M1's long rows, and 1% with 16. Magic gives no sa or sb, so no simulation here
* sees it. XMRC has as many, which fit above M_REF's at no cost in area. Every dummy strip and gate
* is on VSS, except the strips that XMRC's inner dummies share with its REF_LOW sources.
XDREF VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=32 ad=13.6125 as=13.6125 pd=93.39 ps=93.39
XDRC1 REF_LOW VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.825 as=0.825 pd=5.66 ps=5.66
XDRC2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=30 ad=12.7875 as=12.7875 pd=87.73 ps=87.73

* load
* R_L 118 ohm as four 471 ohm strips, so ID*R_L is 0.65 V at tt and M2 keeps 0.54 V at ss_hot.
* LD takes the lumped 5.5 nH series-peaking inductor to VDD, which lifts the gain at 4.8 GHz
* above what the 150 ohm load without it gave, at less drop.
XRL1 LD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=0.84
XRL2 LD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=0.84
XRL3 LD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=0.84
XRL4 LD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=0.84

* cascode gate decoupling
* 2 pF is 20 ohm at 4 GHz, well under 1/gm of M2
XCCAS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends bacwin_core
