* Bacwin bench fixture: supply, source, pad, mixer load, reference and digital inputs

* defaults, which a deck overrides with its own .param lines after the include
.param emf_ac=1 emf_amp=0 f_tone=4e9 t_tone=0 r_source=50
.param t_enable=101n t_disable=1e-3 t_reset=5n t_clk=10n t_period=20n charge_cycles=7
.param l_ground=0.1n
.param gain_low_start=0 t_gain_first=1 t_gain_second=2

* supply through a bond wire, 1 nH and 0.1 ohm from the ideal source
VDD vdd_source 0 {vdd}
LBOND vdd_source vdd_wire 1n
RBOND vdd_wire vdd 0.1

* package ground: the macro's VSS returns to the bench ground through l_ground.
* The source, pad, port 1 and the IBIAS reference stay on the bench ground, and the
* mixer load returns to the macro's VSS, as on the die.
LGROUND vss 0 {l_ground}

* source EMF through a noiseless 50 ohm; NF adds its 290 K noise by formula
VEMF emf 0 dc 0 ac {emf_ac} sin(0 {emf_amp} {f_tone} {t_tone} 0 0)
RSRC emf rfin {r_source} noisy=0

* bond pad
CPAD rfin 0 80f

* mixer load, returned to the macro's VSS
RMIX rfout vss 2k
CMIX rfout vss 100f

* reference for IBIAS
.include reference.spice

* digital inputs, 0.2 ns edges through 50 ohm
VCLK clk_src 0 pulse(0 {vdd} {t_clk} 0.2n 0.2n {t_period/2-0.2n} {t_period})
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+0.2n} {vdd})
RRST rst_src rst_n 50
VEN en_src 0 pwl(0 0 {t_enable} 0 {t_enable+0.2n} {vdd} {t_disable} {vdd} {t_disable+0.2n} 0)
REN en_src enable 50

* CHARGE_CYCLES tie-offs
VCC3 cc3_src 0 {vdd*floor(charge_cycles/8)}
VCC2 cc2_src 0 {vdd*(floor(charge_cycles/4)-2*floor(charge_cycles/8))}
VCC1 cc1_src 0 {vdd*(floor(charge_cycles/2)-2*floor(charge_cycles/4))}
VCC0 cc0_src 0 {vdd*(charge_cycles-2*floor(charge_cycles/2))}
RCC3 cc3_src cc3 1k
RCC2 cc2_src cc2 1k
RCC1 cc1_src cc1 1k
RCC0 cc0_src cc0 1k

* GAIN_LOW, 0.2 ns edges through 50 ohm. It starts at gain_low_start and toggles at
* t_gain_first and again at t_gain_second.
VGAIN gain_src 0 pwl(0 {vdd*gain_low_start} {t_gain_first} {vdd*gain_low_start}
+ {t_gain_first+0.2n} {vdd*(1-gain_low_start)} {t_gain_second} {vdd*(1-gain_low_start)}
+ {t_gain_second+0.2n} {vdd*gain_low_start})
RGAIN gain_src gain_low 50
