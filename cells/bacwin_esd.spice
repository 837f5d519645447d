* bacwin_esd
.subckt bacwin_esd PAD VDD VSS

* The drain junctions are the clamp diodes, so only the drains are on the pad.
* Every device has 1 um fingers with the pad on the inner strips, because the
* strip ends give the forward current for little capacitance. The pair puts
* 251 fF on the pad at tt, and 383 fF with its wiring as drawn, which Lsh
* resonates as part of the input match.

* pad to VSS, eight nfets in one p+ guard ring
* Eight devices of 8 x 1 um hold the pad 0.96 V below VSS at 10 mA, ss_cold,
* with 1 ohm of route from the bond pad.
XMN1 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN2 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN3 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN4 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN5 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN6 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN7 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN8 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* pad to VDD, 48 pfets in one n-well with an n+ guard ring
* L = 0.5 holds the off current at ff_hot, where the pad sits at 0 V. Each doubling
* of the devices buys only 36 mV, so 48 of 16 x 1 um are needed for 0.99 V above VDD
* at 10 mA, ss_cold, with 1 ohm of route.
XMP1 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP2 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP3 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP4 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP5 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP6 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP7 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP8 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP9 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP10 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP11 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP12 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP13 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP14 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP15 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP16 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP17 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP18 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP19 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP20 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP21 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP22 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP23 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP24 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP25 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP26 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP27 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP28 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP29 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP30 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP31 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP32 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP33 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP34 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP35 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP36 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP37 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP38 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP39 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP40 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP41 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP42 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP43 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP44 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP45 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP46 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP47 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
XMP48 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
.ends bacwin_esd
