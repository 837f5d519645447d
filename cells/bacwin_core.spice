* bacwin_core
.subckt bacwin_core IN SRC OUT LD VBIAS VGATE VCAS VDD VSS

* DC block and gate feed
* 2.9 pF is 14 ohm at 4 GHz against Cgs+Cgd of about 0.45 pF; bottom plate on IN, where the pad capacitance already sits
XCDC VGATE IN sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* R_ISO 5 kohm: about 0.1 dB of NF, R_ISO*(Cdc+Cgs) = 17 ns, bypassed in fast charge
XRISO VBIAS VGATE VSS sky130_fd_pr__res_high_po w=0.35 l=4.0

* input device
* M1 120 x 2.5 um, L=0.15, at 20 uA/um (gm/ID table nfet L=0.15: VGS 0.80 V, gm/ID 11). The width sets
* Cgs = 0.24 pF plus Cgd = 0.075 pF (op at tt), the least that holds S11 under -7 dB with a series match.
* Re(Zin) = 50 ohm at 4.1 GHz comes from Ls with the Cgd term included (chi sweep).
XM1 D1 VGATE SRC VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=120 ad=75 as=75.2 pd=360 ps=365.2

* cascode
* M2 80 x 2.5 um at 30 uA/um (gm/ID table nfet L=0.15: gm/ID 9), two thirds of M1. A third of M1 left the
* cascode node swinging at twice the gate, so Cgd Miller and gds of M1 cost 1 dB; drains shared in pairs.
XM2 OUT VCAS D1 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=80 ad=50 as=50.2 pd=240 ps=245.2

* load
* R_L 150 ohm as four 600 ohm strips; ID*R_L = 0.9 V at 6 mA, tt. LD takes the lumped shunt-peaking inductor to VDD.
XRL1 LD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=1.40
XRL2 LD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=1.40
XRL3 LD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=1.40
XRL4 LD OUT VSS sky130_fd_pr__res_high_po w=1.41 l=1.40

* cascode gate decoupling
* 2 pF is 20 ohm at 4 GHz, well under 1/gm of M2
XCCAS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* estimated wire loads
XWOUT OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
XWD1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XWG VGATE VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XWIN IN VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XWSRC SRC VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
.ends bacwin_core
