* bacwin_decap
.subckt bacwin_decap VDD VSS

* Supply decoupling, damped. 45 pF against the 1 nH bond wire resonates near 0.75 GHz,
* where sqrt(L/C) is 4.7 ohm, so the 3.2 ohm in series with it holds the peak of the
* supply impedance at the VDD pin to 8.2 ohm (at 0.79 GHz, tt, extracted).
* The same 3.2 ohm is what VDD sees at RF, which keeps the ESD pfets' junctions from
* feeding the core's and the follower's supply current back to RFIN. 2 ohm gave more
* K with an ideal ground and less with 0.1 nH in VSS, 5 ohm the other way round.

* damping resistors
* 32 strips of 102 ohm in parallel. The contact heads dominate a short res_high_po, so
* the widest strip at its least length gives the least resistance per strip. Magic's
* rules take 0.51 um as that length, because it reads the body 0.16 um shorter than drawn.
XR1 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR2 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR3 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR4 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR5 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR6 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR7 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR8 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR9 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR10 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR11 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR12 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR13 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR14 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR15 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR16 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR17 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR18 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR19 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR20 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR21 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR22 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR23 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR24 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR25 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR26 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR27 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR28 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR29 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR30 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR31 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XR32 VDD DAMP VSS sky130_fd_pr__res_high_po w=5.73 l=0.51

* MOS capacitance
* Gate on DAMP, channel, diffusions and body on VSS, inverted at every corner.
* 4 um gates give 92% of the pitch to gate area, and at 4 um the channel's own
* resistance to the middle of the gate is still well under the damping resistors.
* The kit's models have gate tunnelling off, so ngspice shows no gate leakage here.
* Five rows of 22 fingers of 9 um, 31 pF, fill the 96 um width that the resistors set
* and bring the total to 45 pF with the MIMs. Junctions as drawn on 0.33 um strips.
XC1 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 w=198 l=4 nf=22 ad=32.67 as=35.64 pd=205.26 ps=223.92
XC2 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 w=198 l=4 nf=22 ad=32.67 as=35.64 pd=205.26 ps=223.92
XC3 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 w=198 l=4 nf=22 ad=32.67 as=35.64 pd=205.26 ps=223.92
XC4 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 w=198 l=4 nf=22 ad=32.67 as=35.64 pd=205.26 ps=223.92
XC5 VSS DAMP VSS VSS sky130_fd_pr__nfet_01v8 w=198 l=4 nf=22 ad=32.67 as=35.64 pd=205.26 ps=223.92

* MIMs above the MOS array and the resistors, in the same footprint
* 12 pF as six plates on one met3 bottom plate, because the kit's older KLayout deck
* flags a capm that is over 40 um both ways.
XM1 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=31.5
XM2 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=31.5
XM3 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=31.5
XM4 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=31.5
XM5 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=31.5
XM6 DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=31.5

.ends bacwin_decap
