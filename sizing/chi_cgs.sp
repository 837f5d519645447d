* M1's gate capacitance at the operating point, overlap included, for chi.
* sizing/chi_sweep.py puts the tt corner and the schematic cells ahead of this
* text, because an extracted core has no device named xm1.
X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin

.control
op
let cgs_f = abs(@m.x1.xcore.xm1.msky130_fd_pr__nfet_01v8[cgs]) + @m.x1.xcore.xm1.msky130_fd_pr__nfet_01v8[cgso]
echo "cgs_f = $&cgs_f"
.endc
.end
