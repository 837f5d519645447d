Bacwin datasheet
================

Bacwin is a low-noise amplifier macro for 3.2 to 4.8 GHz, the front end of a
duty-cycled ultra-wideband receiver on SKY130 (sky130A). It amplifies the
signal from a 50 ohm source at the pad into a mixer input of 100 fF parallel
2 kohm with at least 10 dB of gain and a noise figure of at most 5.5 dB. It
powers down between bursts to 0.0152 uA at tt and at most 0.1513 uA (ff_hot),
sequencer included, and wakes within 200 ns of ENABLE.

A cascode common-source stage with inductive source degeneration (M1 and M2)
amplifies the signal, a shunt-peaked resistor load turns its current into a
voltage, and a source follower drives the mixer. The input is a second-order
match: Lsh resonates the pad node and Lg, the DC block, Cgs and Ls form the
series branch. Ls sets the resonance factor chi = omega*Ls*omega*Cgs at the
minimum of the worst in-band F_match (Lerdworatawee and Namgoong, "Wideband
CMOS Low Noise Amplifier Design Based On Source Degeneration Topology",
Sections II.C and III). A current mirror sets the core current from a 100 uA
reference, scaled up 12 times by a long-channel pre-mirror into a reference of
24 of M1's fingers, and a small sequencer fast-charges the bias after ENABLE
and then raises READY. A block of damped decoupling holds VDD down at RF, so
that the macro stays stable when VDD and its ground come in through bond
wires.

::

            Lg 2.82 nH            bacwin_core                    bacwin_follower
 RFIN --+--+--(L)---------- IN -||-+- M1/M2 -- OUT ----------------||-+- MF --- RFOUT -> mixer
        |  |                   Cdc |  cascode  R_L + Lpk to VDD    Cc  |  MS     100 fF || 2 kohm
        | (L) Lsh 2.50 nH    R_ISO  SRC--(L) Ls 0.450 nH -- VSS     R_B from VFG
        |  VSS                 |   M_REF (24 fingers) beside M1
   bacwin_esd (pad junctions)
 IBIAS -- bacwin_bias (pre-mirror x12) -- VBIAS, VGATE, VCAS, VFG <-- BIAS_ON, FAST_CHARGE, CLAMP_N <-- bacwin_seq
                                                          CLK, RST_N, ENABLE, CHARGE_CYCLES, GAIN_LOW -> READY, STEP_ON
 VDD --(bond wire, outside)-- VDD pin -- bacwin_decap (45 pF behind 3.2 ohm) -- VSS pin --(ground bond, outside)

Pins
----

================== ========= =================================================================
Pin                Direction Function
================== ========= =================================================================
RFIN               in        RF input at the pad, 50 ohm source, 0 V DC (Lsh ties it to VSS)
RFOUT              out       To the mixer, 100 fF parallel 2 kohm, about 0.83 V DC at tt
IBIAS              in        100 uA reference into the pin, opened in power-down, 0.58 V or more under VDD
CLK                in        50 MHz clock, may run through power-down
RST_N              in        Reset, active low, asynchronous, pulses of at least 1 ns
ENABLE             in        Burst enable, asynchronous to CLK, pulses of at least 1 ns
CHARGE_CYCLES[3:0] in        Fast-charge length in clock cycles, static, 0 to 15, default tie-off 7
GAIN_LOW           in        High for the low-gain mode, asynchronous to CLK, may change while on
READY              out       End of the fast-charge count; what it marks is below the table
VDD, VSS           supply    1.71 to 1.89 V
================== ========= =================================================================

READY rises 2 + CHARGE_CYCLES rising CLK edges after ENABLE, and no circuit
watches the bias. The bias has settled by then when CHARGE_CYCLES is at least
the least count (table below). READY stays high through a GAIN_LOW change and
does not mark the gain or the supply current as settled then: the gain is
within 1 dB of its new value 58.4 ns after GAIN_LOW's edge (tt). An edge that
comes less than about 0.5 ns after ENABLE may not count (tt), so the wake can
be about 1 ns longer than at the wake bench's phase, 0.5 ns after an edge. ENABLE or RST_N low
clamps the core at once, without a clock edge, and the next ENABLE starts a
full wake-up again. A pulse of ENABLE or RST_N shorter than 1 ns is not
allowed: on the routed cells a low pulse of 0.3 to 0.4 ns at tt lets
FAST_CHARGE and CLAMP_N glitch, and at ss_cold 0.5 ns still does, while 0.7 ns
is clean (review runs on the sequencer's transistor cells).

Operating conditions
--------------------

====================== ==========================================================
Condition              Range
====================== ==========================================================
Supply                 1.71 to 1.89 V at the source, through 1 nH and 0.1 ohm to VDD
Ground                 0.1 nH from the macro's VSS to the board; see the ground limits
Temperature            -40 to 85 C
Source                 50 ohm, with an 80 fF bond pad at RFIN
Load                   100 fF parallel 2 kohm at RFOUT
Reference              100 uA into IBIAS, cascoded source, rail at VDD, 0.5 V of room
Clock                  50 MHz, 0.2 ns edges
====================== ==========================================================

The figures below are judged at five corners of process, supply and
temperature:

======= ======= ====== ====== =====================
Corner  Process Supply Temp   Resistors, capacitors
======= ======= ====== ====== =====================
tt      tt      1.80 V 27 C   typical
ss_hot  ss      1.71 V 85 C   high
ss_cold ss      1.71 V -40 C  high
ff_cold ff      1.89 V -40 C  low
ff_hot  ff      1.89 V 85 C   low
======= ======= ====== ====== =====================

Where the figures come from
---------------------------

Every figure in this datasheet comes from one run of ``signoff run
signoff/bacwin.toml``, in ``make test`` on a fresh clone of commit 7db13ca with
an empty HOME, unless it says otherwise. In that run all five analog blocks
(ESD pair, core, bias, follower and decoupling) are simulated from their
extracted layouts (capacitance only), the inductors as lumped models, VDD
through 1 nH and 0.1 ohm, the macro's ground through 0.1 nH, and the sequencer as its routed gate-level netlist on
the kit's sky130_fd_sc_hd transistor netlists in the wake benches and as a
Verilator model in the function bench. "extracted" in the tables means this
mix. "model" marks the
Python noise model, "RTL" the sequencer's logic benches and "routed" the
sequencer after the stock OpenROAD flow. The tables and the curves are written
by ``doc/plot_datasheet.py`` (``make datasheet``) from that run's
``spec/values.csv``, run folders and chi sweep, and are not edited by hand.

Specification figures
---------------------

Each row is the specification's, or the project's own where it says so in the
README. Rows on one corner only are typical-only rows (supply current on,
function at tt alone, the stretch rows and the sequencer's rows). The gain
with mismatch is the least of 30 fixed-seed samples at each corner.

.. include:: datasheet_table.rst

The limits are at least 10 dB of gain with and without mismatch, S11 at most
-7 dB, noise figure at most 5.5 dB, K at least 1, delta at most 1, supply
current at most 16 mA on (tt) and 2 uA in power-down, wake at most 200 ns,
4 GHz gain of the whole circuit at least 10 dB, and the model within 0.5 dB of
.noise at 4 GHz. The stretch rows, a noise figure of at most 4.0 dB and an
input 1 dB compression point of at least -20 dBm, both at tt, are printed and
gate nothing. The project's own rows hold K above 1 and delta below 1 with
0.3 nH of ground and port 2 on the macro's VSS, M1's current within 0.9 to
1.1 of 56.0 times IBIAS in 30 samples at every corner, the power-down current
with the controls clamped to 2 uA, IBIAS at least 0.5 V under VDD, the model's least
F_match inside the swept chi, the ESD pair alone to 1.0 V at 10 mA, READY to 9
and 7 edges at CHARGE_CYCLES 7 and 5, the stability port's DC shift to 1 mV and
VBIAS before ENABLE to 10 mV. The power-down current leaves out the gate
leakage of the decoupling's MOS capacitors, because the kit's models have gate
tunnelling off.

Other figures by corner
-----------------------

.. include:: datasheet_figures.rst

The least CHARGE_CYCLES is the least count at which the supply current of the
macro, averaged over one clock period, stays within 2% of its final value from
READY on. Its search takes four transients a corner, so it runs outside CI in
``make charge-count`` (extracted blocks, commit 9a8ccf8, before the low-gain
step, not rerun since):

.. include:: datasheet_charge.rst

The default tie-off of 7 leaves at least three cycles to spare at every
corner. The IBIAS pin voltage is
the ac bench's operating point with the macro on. The sequencer's share of
the power-down current is its supply current in the wake bench with ENABLE low
and the 50 MHz clock running. The noise model's figures are described below.

Supply, ground and decoupling
-----------------------------

Every figure is taken with VDD fed from the ideal source through 1 nH and
0.1 ohm, as a bond wire would feed it. Without decoupling the macro oscillated
on that wire: the ESD pfets' junctions carry the ripple that the core's and the
follower's RF current make on VDD back to RFIN. ``bacwin_decap`` holds VDD down
with about 45 pF behind 3.2 ohm. Its capacitance is 31 pF of nfet gate in
inversion (five rows of 22 fingers, 9 um by 4 um) with 12 pF of MIM plates in
the same footprint above it, because MOS capacitance gives about four times the
capacitance of MIM per area and the MIMs above it cost nothing. The 3.2 ohm,
32 res_high_po strips in parallel, damps the resonance of the bond wire with
the decoupling near 0.78 GHz, where sqrt(L/C) is 4.7 ohm. The kit's MOS models
have gate tunnelling off, so ngspice shows no gate leakage in these capacitors,
and every power-down current in this datasheet leaves it out.

The decoupling's own configuration (``signoff/bacwin_decap.toml``) judges the
block alone on its extracted layout:

==================================================  ========  ========  ========  ========
Figure, extracted decoupling with the bond wire     tt        ss_hot    ff_cold   Limit
==================================================  ========  ========  ========  ========
Greatest impedance at the VDD pin, 0.1 to 10 GHz    8.23 ohm  7.44 ohm  9.32 ohm  10 ohm
Series resistance of the block at 1 GHz             3.18 ohm  3.64 ohm  2.73 ohm  4.2 ohm
==================================================  ========  ========  ========  ========

The macro's VSS returns to the board through 0.1 nH in every figure, with the
mixer load and the decoupling on the macro's VSS and the source, the pad,
port 1 and the IBIAS reference on the board's ground. The stability rows use
50 ohm ports at RFIN and at RFOUT (through a DC block), both on the board's
ground, with the mixer load on RFOUT. The output current then returns through
the ground bond, which the input loop and the decoupling share, so K falls as
the bond grows; this is a test board's case. In the receiver the mixer sees
RFOUT against the macro's own VSS, and K stays above 1 to well beyond 0.3 nH,
where the own rows judge it. ``make ground-sweep`` steps the ground bond from
0.05 to 1 nH for both references (``doc/ground_sweep.rst``, extracted blocks,
commit 9a8ccf8, before the low-gain step and in the high-gain mode, not rerun
since):

=======  ========================================  ============================================
Corner   Largest ground, port 2 on VSS (receiver)  Largest ground, port 2 on board (test board)
=======  ========================================  ============================================
tt       above 1 nH                                0.178 nH
ss_hot   above 1 nH                                0.213 nH
ss_cold  above 1 nH                                0.160 nH
ff_cold  above 1 nH                                0.148 nH
ff_hot   above 1 nH                                0.214 nH
=======  ========================================  ============================================

A test board that takes RFOUT out to a 50 ohm instrument on its own ground
must keep the macro's ground bond under 0.148 nH (ff_cold), for example with
parallel bonds or a down-bond. Splitting the returns does not help: a bond of
its own for the decoupling, or for the follower and the mixer load, leaves K
under 1 at 0.3 nH (design notes). Past the specification's 20 GHz nothing new
appears: at 0.3 nH and ff_cold, the least-K corner, the least K from 0.1 to
40 GHz equals the least to 20 GHz for both references (3.14 with port 2 on
VSS, 0.30 with port 2 on the board):

.. image:: datasheet_ground.png

The IBIAS pin sits 0.58 V under VDD at ss_cold and more at the other corners
(the table by corner above), which leaves room for a cascoded reference source.
IBIAS passes the input switch, a 64 um pfet in an n-well of its own on IBIAS
beside a small nfet, into the pre-mirror's nfet diode (L = 2 under a cascode on
VCAS). The pre-mirror sources 12 times IBIAS into the core's reference, so M1
carries 56.0 times IBIAS (54.5 at ss_cold to 57.4 at ff_hot), and the supply
current counts the pre-mirror's 1.3 mA.

Low-gain mode
-------------

GAIN_LOW high lowers the gain by about 11 dB for strong signals. The
sequencer synchronises GAIN_LOW to CLK with two flops of its own and drives
STEP_ON, which turns M2B (66 of the cascode's 80 fingers) off and a second
cascode device, M3 (33 fingers, drain on VDD), on. M3 takes M2B's share of
M1's current, so M1, the input match and the supply current stay as they are,
and the signal at OUT falls to M2A's share. GAIN_LOW may change at any time
while the macro is on: READY stays high, and the gain moves to its new value
within the switching time below. In power-down STEP_ON is held low, so the
power-down current does not depend on GAIN_LOW. ENABLE with GAIN_LOW high
wakes the macro straight into the low-gain mode.

The low-gain rows are the project's own and are in the table above: the step
(high-gain less low-gain gain at each frequency, least in band) of at least
10 dB, the low-gain gain of at least 0 dB, S11 of at most -7 dB and a noise
figure of at most 10 dB in the low-gain mode, K above 1 and delta below 1 in
both ground cases, the low-gain input compression point of at least -10 dBm
at tt, a supply current that does not grow in the low-gain mode (tt), the
switching time of at most 100 ns in each direction with READY high (tt), and
the whole circuit woken in the low-gain mode (tt and ss_hot, the corner of
least low-gain gain). The step costs the high-gain mode little, because M2B's
and M3's gates each have 2 pF of RF ground.

Gain and S11 in both modes at every corner, the 4 GHz gain against input
power in both modes at tt, and the 4 GHz gain in 1 ns windows through a mode
change in each direction at tt (GAIN_LOW's edge at the slowest clock phase,
0.6 ns after a CLK edge):

.. image:: datasheet_low_gain.png

Curves
------

Gain from the EMF to the mixer load, S11 and noise figure over the band, and
Rollett K from 0.1 to 20 GHz, at the five corners:

.. image:: datasheet_frequency.png

The wake at tt and ss_cold, with ENABLE rising at 130.5 ns (0.5 ns after a
clock edge) and falling at 700 ns:

.. image:: datasheet_wake.png

F_match against chi at every corner, from the noise model (left) and from the
transistor sweep (``make chi``, in the same ``make test``, right):

.. image:: datasheet_chi.png

The model places Lg and Lsh with its own circuit at each chi and corner, and
the transistor sweep places them once at tt and runs every corner with them,
so the two sides do not describe the same input network. The transistor sweep
chose chi 0.0676 (Ls 0.450 nH), the least worst in-band F_match at tt, and the
least noise figure of every corner lies inside its range (ss_hot at 0.053,
ss_cold at 0.060, ff_cold and ff_hot at 0.075). The model's least F_match lies
at chi 0.071 at tt, 0.045 at ss_hot, 0.059 at ss_cold, 0.075 at ff_cold and
0.087 at ff_hot. S11 bounds the choice at low chi: the transistor sweep's worst
S11 over the corners rises above -8 dB, the sweep's own bound, below chi
0.0225 and above the specification's -7 dB at 0.0037 (grey band). Towards high
chi the gain falls, to 13.3 dB at 0.105. chi counts Ls alone, because the
ground bond carries only the input current.

Noise model
-----------

The model (``model/``) builds the macro as a small-signal noisy circuit in
scikit-rf from operating points and single-device .noise runs that its bench
makes at each corner. M1, M2 and the follower's devices carry their BSIM4
conductances, capacitance matrices and channel noise. The input network (the
80 fF pad, the ESD pair, Lsh, Lg and Ls with Q = 10), the DC block, R_ISO, R_L
with Lpk, the extracted wiring, the mixer load and the supply network with the
decoupling and the 0.1 nH ground bond are included as built. The kit's devices show no induced gate
noise, so the model takes the small gate noise that M1's own .noise gives, and
the bias block's devices are left out. Its noise parameters of the amplifier
behind Lg follow Section II of the paper above (Fmin, Rn and Yopt), and its
F_match follows Section II.C.

Input network and ESD
---------------------

The inductors are lumped models outside the drawn blocks, each an inductance
in series with 2*pi*4 GHz*L/10, which is Q = 10 at 4 GHz.

========= ======== =============== ==================================
Inductor  Value    Series R (Q 10) Place
========= ======== =============== ==================================
Lg        2.823 nH 7.09 ohm        RFIN to the core's DC block
Lsh       2.502 nH 6.29 ohm        RFIN to VSS, the shunt arm
Ls        0.450 nH 1.13 ohm        M1's source to VSS
Lpk       5.5 nH   13.82 ohm       VDD to R_L, shunt peaking
========= ======== =============== ==================================

Lsh is a DC path from the pad to VSS, so it carries most of an ESD discharge
into RFIN, and the inductor that the integrator places must be rated for it.
``make esd-event`` discharges 100 pF charged to 2 kV through 1.5 kohm and
7.5 uH into RFIN of the unpowered schematic at tt, with VDD tied to VSS for
the chip's supply clamp. Of the 1.22 A peak, Lsh carries 0.61 A for the
negative pulse and 0.31 A for the positive one, and the pair's drain diodes
take the rest. Lg carries at most 5 mA. The pad reaches +1.91 V and -3.75 V.
The kit's models have no breakdown, so these figures only divide the current.
The ESD rows drive the pair alone, with Lsh removed, so that the pair is
judged on its own.

Area
----

================ ============= ========== ==============================
Block            Size          Area       Note
================ ============= ========== ==============================
bacwin_esd       72 x 34 um    2474 um2   drawn, gdstk
bacwin_core      134 x 53 um   7056 um2   drawn, gdstk, with M_REF and the step
bacwin_bias      74 x 45 um    3320 um2   drawn, gdstk, with the pre-mirror
bacwin_follower  84 x 32 um    2672 um2   drawn, gdstk
bacwin_decap     105 x 65 um   6857 um2   drawn, gdstk
bacwin_seq       50 x 50 um    2500 um2   stock OpenROAD flow, sky130_fd_sc_hd
================ ============= ========== ==============================

The blocks take 24879 um2 together, before the top-level wiring between them.
The sequencer's die area, cell count, slack and power are in the flow table
above. Its power comes from OpenSTA's power analysis on the routed netlist
with the clock at 50 MHz. The ngspice figure of its power-down current, on
transistors, is in the table by corner. The layout of the five drawn blocks:

.. image:: layout.png

Open items
----------

Every row of the specification and every own row is met at every corner, and
every planted fault is caught: Ls taking Lg's value in the top level (S11),
the inverted gate of the fast-charge switch across R_ISO, made in the bias
block's schematic and layout together (the model row), one ESD pfet's gate
tied to VSS in the pair's schematic and layout together (the power-down
operating point, idd_off_static), a missing via3 on the DC block's top plate
(LVS of the core), the low-gain step's steer pair driven from the wrong phase
of STEP_ON in the core's schematic and layout together (the core's step row),
and an off-by-one in the sequencer's count (its testbench).
Both stretch rows, a noise figure of at most 4.0 dB at tt (2.94 dB) and an
input 1 dB compression point of at least -20 dBm at tt (-18.55 dBm), are met,
and they gate nothing. ``signoff/pending``, which CI prints, holds no item.
The whole circuit woken in the low-gain mode runs at tt and ss_hot, the corner
of least low-gain gain, and not at every corner, because CI would then exceed
30 minutes.

Not covered here: the blocks are extracted one by one, so the wiring between
them is in no simulation. The rows hold 0.1 nH of ground bond with port 2 on
the board, and 0.3 nH with port 2 on the macro's VSS; the ground sweep gives
the limits beyond. ngspice has no periodic noise analysis, and the noise figure
is that of the macro in its on state from .noise. The noise parameters that an
integrator needs as Touchstone files are not yet written. The sequencer's
junction areas are missing from the kit's cell netlists, so its junction
leakage is not in idd_off, and the decoupling's gate leakage is not in it
either. The minimum pulse width of ENABLE and RST_N was measured on the
sequencer's transistor cells at tt and ss_cold only. The ground sweep, the
crossings and the least CHARGE_CYCLES were run before the low-gain step and in
the high-gain mode, and were not rerun with it. After ENABLE falls the pass
pfet leaves M2B's gate at 0.335 V (tt), and the power-down current rises to
0.0152 uA at tt against 0.0042 uA before the step (design review, T10); the
nfet that would complete the switch is not built yet.
