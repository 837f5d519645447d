* bacwin_core
.subckt bacwin_core IN SRC OUT LD VBIAS VGATE VCAS STEP_ON VDD VSS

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
* It is one row of 80 fingers on two gates: M2A, the first 14, always on VCAS, and M2B, the other 66,
* on VKEEP, which the low-gain step pulls to VSS.
* Junctions as drawn: one row of 80 on 0.33 um strips, the outer source strips shared with the dummies.
XM2A OUT VCAS D1 VSS sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=14 ad=5.775 as=5.775 pd=39.62 ps=39.62
XM2B OUT VKEEP D1 VSS sky130_fd_pr__nfet_01v8 w=165 l=0.15 nf=66 ad=27.225 as=27.225 pd=186.78 ps=186.78

* low-gain step
* In the low-gain mode M3 takes the cascode current that M2B gave up and returns it to VDD, so
* M1's current and the match stay. The signal at OUT falls to M2A's share, about 14 of the 47
* fingers that D1 then feeds. The pair is narrower than M2 so that D1 sits lower and M1's current
* falls a little rather than rises, and a narrow pair makes less partition noise. It is as wide as
* the low-gain compression point asks: with 12 and 27 fingers D1 swung 0.18 V at -10 dBm and the
* mode compressed by 1 dB at -10.06 dBm (extracted, tt).
* Junctions as drawn: rows of 17 and 16 beside M2 on 0.33 um strips, no dummies, VDD on the outer strips.
XM3 VDD VSTEER D1 VSS sky130_fd_pr__nfet_01v8 w=82.5 l=0.15 nf=33 ad=14.85 as=14.025 pd=101.88 ps=96.22

* step switches
* Each switched gate is an inverter whose pfet sits on VCAS, so its high level is VCAS. The 2 pF on
* each gate is M2B's and M3's RF ground, as XCCAS is M2A's: through the pass pfet alone M2B cost
* 1.3 dB of gain at ss_hot. The pass pfets sit in one n-well on VCAS, clear of body effect.
XSTN STEP_ON_B STEP_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load
XSTP STEP_ON_B STEP_ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage length
XPK VKEEP STEP_ON VCAS VCAS sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 0.2 ns into 2 pF
XNK VKEEP STEP_ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns out of 2 pF
XPS VSTEER STEP_ON_B VCAS VCAS sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 0.2 ns into 2 pF
XNS VSTEER STEP_ON_B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns out of 2 pF
XCKEEP VKEEP VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCSTEER VSTEER VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* end dummies
* One finger at each end of every row, gate and outer strip on VSS. They are real devices
* here, because Magic gives a dummy with both strips on one net that net's whole junction
* area again, which put 85 um2 more on D1. Their inner strips are M1's and M2's own.
XDM1 SRC VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=0 as=3.3 pd=0 ps=22.64
XDM2 D1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0 as=1.65 pd=0 ps=11.32

* mirror reference and its cascode replica
* M_REF is 24 of M1's 120 fingers at M1's density, so that its 9 um2 of gate holds M1's current within
* about 2% (sigma) over mismatch, and XMRC is 16 of M2's fingers at M2's density, so it holds REF_LOW
* where M2 holds D1. The bias block's pre-mirror feeds M_REF 12 times IBIAS, so the mirror is 60 by
* geometry. M1 carries 56.0 times IBIAS as simulated on the extracted blocks (54.5 at ss_cold to 57.4
* at ff_hot), because Ls's series resistance drops about 6 mV under M1's source while M_REF sits on
* VSS, which takes about 6% off M1:M_REF.
* Junctions as drawn: each outer strip is half the device's and half the next dummy's.
XMREF REF_LOW VBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=24 ad=9.9 as=9.9 pd=67.92 ps=67.92
XMRC VBIAS VCAS REF_LOW VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=16 ad=6.6 as=6.6 pd=45.28 ps=45.28

* reference dummies
* M_REF sits in a diffusion of 16 dummy fingers on each side (sa and sb of 8.0 um), because the
* kit's BSIM4 stress model moves M1's current by 3.3% at tt with one dummy a side (sa and sb of
* 0.81 um, as in M1's rows), and by under 0.1% with 16. Magic gives no sa or sb, so no simulation
* here sees it. XMRC is centred above M_REF with as many, inside M_REF's span. Every dummy strip
* and gate is on VSS, except the strips that XMRC's inner dummies share with its REF_LOW sources.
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
