* bacwin: top level of the LNA macro
* Lg, Ls, Lsh and Lpk are lumped and sit outside the drawn core. Lg, Ls and Lsh
* come from the chi sweep (make chi), Lpk from the ac bench, as the README gives them.
.include bacwin_inductor.spice
.include bacwin_esd.spice
.include bacwin_core.spice
.include bacwin_bias.spice
.include bacwin_follower.spice
.include bacwin_decap.spice

.subckt bacwin RFIN RFOUT IBIAS BIAS_ON FAST_CHARGE CLAMP_N STEP_ON VDD VSS lg=2.823n ls=0.450n lsh=2.502n lpk=5.5n

* pad protection
XESD RFIN VDD VSS bacwin_esd

* input match and degeneration
* Lsh resonates the pad and the ESD pair near 4 GHz, so the input is a
* second-order match. It also gives the pad a DC path to VSS.
XLSH RFIN VSS bacwin_inductor l={lsh}
XLG RFIN IN bacwin_inductor l={lg}
XLS SRC VSS bacwin_inductor l={ls}

* amplifier and shunt-peaked load
XCORE IN SRC OUT LD VBIAS VGATE VCAS STEP_ON VDD VSS bacwin_core
XLPK VDD LD bacwin_inductor l={lpk}

* bias and wake-up
XBIAS IBIAS BIAS_ON FAST_CHARGE CLAMP_N VBIAS VCAS VFG VGATE VDD VSS bacwin_bias

* output follower
XFOL OUT RFOUT VFG VBIAS FAST_CHARGE VDD VSS bacwin_follower
* MF's p-well to deep n-well junction at the drawn p-well (37.985 um2, 24.9 um). The
* capacitance-only extraction does not give this junction, so it stays here for the
* schematic and the extracted follower alike.
XDPW RFOUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=37.985 perim=24.9

* supply decoupling
XDECAP VDD VSS bacwin_decap
.ends bacwin
