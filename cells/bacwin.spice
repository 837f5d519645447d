* bacwin: top level of the LNA macro
* Lg, Ls and Lpk are lumped and sit outside the drawn core. Their values come
* from the chi sweep (sizing/chi_sweep.sp) and the ac bench, as the README gives them.
.include bacwin_inductor.spice
.include bacwin_esd.spice
.include bacwin_core.spice
.include bacwin_bias.spice
.include bacwin_follower.spice

.subckt bacwin RFIN RFOUT IBIAS BIAS_ON FAST_CHARGE CLAMP_N VDD VSS lg=3.762n ls=0.350n lpk=3.5n

* pad protection
XESD RFIN VDD VSS bacwin_esd

* input match and degeneration
XLG RFIN IN bacwin_inductor l={lg}
XLS SRC VSS bacwin_inductor l={ls}

* amplifier and shunt-peaked load
XCORE IN SRC OUT LD VBIAS VGATE VCAS VDD VSS bacwin_core
XLPK VDD LD bacwin_inductor l={lpk}

* bias and wake-up
XBIAS IBIAS BIAS_ON FAST_CHARGE CLAMP_N VBIAS VCAS VFG VGATE VDD VSS bacwin_bias

* output follower
XFOL OUT RFOUT VFG VBIAS FAST_CHARGE VDD VSS bacwin_follower
.ends bacwin
