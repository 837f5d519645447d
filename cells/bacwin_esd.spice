* bacwin_esd
.subckt bacwin_esd PAD VDD VSS

* The drain junctions are the clamp diodes, so only the drains are on the pad.
* Every device has 1 um fingers with the pad on the inner strips, because the
* strip ends give the forward current for little capacitance. The pair adds
* about 100 fF at the pad (0 V bias).

* pad to VSS, six nfets in one p+ guard ring
* Six devices of 8 x 1 um keep the pad within 1 V below VSS at 10 mA, ss_cold.
XMN1 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN2 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN3 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN4 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN5 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN6 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* pad to VDD, sixteen pfets in one n-well with an n+ guard ring
* L = 0.5 holds the off current at ff_hot, where the pad sits at 0 V. Sixteen
* devices of 16 x 1 um fill the rest of the capacitance budget.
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
.ends
