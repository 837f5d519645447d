* Static on-state controls for the small-signal benches, through 50 ohm
VBON bon_src 0 {vdd}
RBON bon_src bias_on 50
VFC fc_src 0 0
RFC fc_src fast_charge 50
VCLN cln_src 0 {vdd}
RCLN cln_src clamp_n 50
VSTEP step_src 0 0
RSTEP step_src step_on 50
