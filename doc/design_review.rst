Design review
=============

The architecture was reviewed before the first circuit by hunting concrete
failing cases in ordinary operation, at the limits and mode changes, and in the
budgets, by hand calculation and the kit's model files. A second reading of the
plan added cases S1 to S4. The first circuit then changed the architecture in
the places listed as A1 to A8, and each change is reviewed here in the same
way. Every row gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Figures are from the schematic at the
landing of the first circuit (``signoff run signoff/bacwin.toml`` and the
``signoff sim`` runs named in the row).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The gain budget left out the pole at OUT. With M2 as wide as M1, OUT
       carries about 0.43 pF and the pole falls near 3.7 GHz with 100 ohm,
       which costs about 4 dB at 4.8 GHz. ff_hot is the least-gain corner.
     - M2 smaller than M1 with shared drains, a small follower, Cc with its
       top plate on OUT, the input resonance above the band centre. M2 ended
       at two thirds of M1 (A3), so C_OUT is 215 fF at tt, above the 180 fF of
       the plan. The resistor load alone gave 8.9 dB (tt), 7.6 dB (ss_hot) and
       8.1 dB (ff_hot), under 10.5 dB, so a lumped 3.5 nH series-peaking
       inductor (Q = 10) sits in series with R_L (A1). With it the gains are
       12.7, 10.4 and 12.6 dB.
     - ac bench at tt, ss_hot and ff_hot (``signoff sim ... ac --corner``),
       with and without the inductor; gain row at every corner; C_OUT from an
       .ac admittance at OUT with the inductor shorted
   * - R2
     - serious
     - A double-tuned input using the pad and ESD capacitance as a shunt arm
       cannot step the resistance up, so it does not help. With a plain series
       match the best in-band S11 is about -7 dB at Cgs = 300 fF.
     - Series match. Cgs = 0.24 pF and Cgd = 0.075 pF at tt, Re(Zin) = 50 ohm
       near 4.1 GHz, both stated in the core. S11 is -7.03 dB at tt and misses
       at ss_hot (-6.96 dB) and ff_hot (-6.63 dB), because the chosen chi sits
       on the S11 bound (design notes). Listed in signoff/pending.
     - s11 row (ac bench); chi sweep (``make chi``)
   * - R3
     - moderate
     - res_high_po rises about 17% at ss_hot, so the largest drop across R_L
       is at ss_hot, and OUT can fall below the level that keeps M2
       saturated.
     - ID*R_L of about 0.82 V at tt (OUT 0.93 V), VCAS from a replica of M2, so M2's
       drain-source voltage is 0.55 V at tt and 0.39 V at ss_hot, where the
       nominal gain still holds (10.4 dB). One mismatch sample of 30 at ss_hot
       drops to 9.95 dB (S3).
     - gain row at ss_hot; the ac bench prints ``m2_vds_v``
   * - R4
     - moderate
     - Cgd lowers Re(Zin) by about a third, so an Ls chosen from omega_T*Ls
       alone costs gain, and a noise model without Cgd reads about 0.5 dB low.
     - Ls is chosen by the chi sweep on the whole circuit, which carries Cgd
       and the cascode node. The model is not built yet.
     - s11 row; model_nf row, pending
   * - R5
     - moderate
     - With the load resistor limited by headroom, more width at the same
       density gives more current and less gain.
     - Width fixed by the match (A2). The current was lowered from 9 mA to
       about 5.5 mA, which raised the gain by 1 dB (design notes).
     - chi sweep and the ac runs recorded in the design notes
   * - R6
     - serious
     - Wake at ss_cold. The M1 gate carries the DC block as well as Cgs, so
       R_ISO*(Cdc + Cgs) is tens of ns, and a lone nfet switch was expected to
       conduct poorly at 0.75 V at ss_cold.
     - FAST_CHARGE bypasses R_F, R_ISO and R_B. The switches on R_F and R_ISO
       are nfets (A5), and the one on R_B is a pfet near VDD in the follower
       (A4). Settling is read on the supply current against a final value
       310 ns after READY, more than five R_F*C_DEC. The wake row is met at
       tt (160.4 ns) and misses at ss_hot (205.2 ns) and ss_cold (316.7 ns).
       Listed in signoff/pending.
     - wake row at every corner
   * - R7
     - serious
     - An ESD pair sized as part of the match would leak 0.7 to 1.3 uA at
       ff_hot through the unstacked pfet.
     - ESD pair for protection only, about 100 fF in all, pfets at L = 0.5.
       idd_off is 0.0027 uA at ff_hot, from a transient after the clamp has
       settled. The ESD bench holds the pad within 0.95 V of the rails at tt
       and misses 1.0 V by 33 mV at the cold corners (pending).
     - idd_off row at every corner; esd_above_vdd and esd_below_vss rows
   * - R8
     - serious
     - The all-zero control state of d_cosim, and RST_N low with ENABLE high,
       left the core unclamped.
     - CLAMP_N active low, the AND of ENABLE, RST_N and the synchronised
       enable. The wake bench's window before ENABLE starts from the all-zero
       state and shows VBIAS clamped (under 10 uV).
     - clamped_before_enable row; seq_reset and seq_bench rows (reset and
       RST_N low with ENABLE high)
   * - R9
     - moderate
     - CHARGE_CYCLES of 15 or 0, and a bit-reversed wrapper that turns 5 into
       10.
     - READY at 2 + CHARGE_CYCLES edges. The wake bench counts edges at the
       default 6 and again at 5, which a reversed vector would show as 12.
     - ready_count and ready_count_5 rows; seq_bench cases 0, 1, 5, 6 and 15
   * - R10
     - moderate
     - The CPU estimate of a whole run was low.
     - Measured at the landing. The function transient starts its tone at
       READY and measures 20 ns. The planted fault aims at the wake bench.
     - CI wall time, recorded with each landing

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - An ENABLE low pulse shorter than a clock period clamps the core while
       neither synchroniser flop sees it, so READY stays high and no fast
       charge follows.
     - ENABLE & RST_N low clears the synchroniser, counter, FAST_CHARGE and
       READY asynchronously, and only the release is synchronised.
     - seq_bench: short low pulses during the count and after READY
   * - S2
     - serious
     - A 50 ohm port placed directly on RFOUT draws DC current and moves the
       follower's operating point, so K and delta are judged on another
       circuit.
     - The RFOUT port is reached through a DC block, with the mixer load on
       RFOUT. The bench compares RFOUT with and without the port branch.
     - stability_bias row (0 mV shift, RFOUT 0.829 V at tt as in the ac
       bench)
   * - S3
     - serious
     - Mismatch run only at tt hides the headroom failure of ss_hot.
     - The 30 fixed-seed samples also run at ss_hot, ss_cold, ff_cold and
       ff_hot. One sample at ss_hot gives 9.95 dB (pending).
     - gain_mismatch_corners row
   * - S4
     - moderate
     - A 50 MHz clock left running in power-down costs the sequencer more
       than the 2 uA budget, and that current is not in the ngspice figure.
     - The internal clock is gated off while ENABLE or RST_N is low. Its
       remaining current must come from the flow's power analysis, which is
       not built yet.
     - seq_bench checks the gated clock; seq_power, pending

Changes made by the first circuit
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Case that the change answers, or that it opens
     - Change
     - Covered by
   * - A1
     - serious
     - R1: the resistor load alone leaves 7.6 dB at ss_hot. The inductor adds
       peaking near 5 GHz, which could cost stability.
     - 3.5 nH lumped inductor from VDD to a new core pin LD at the top of R_L.
       K stays above 27 over 0.1 to 20 GHz at every corner.
     - gain and stability rows at every corner
   * - A2
     - serious
     - M1 at 550 um gives about 1 pF at the gate with the Miller term, and
       7.8 dB from EMF to OUT.
     - M1 is 300 um in 2.5 um fingers, and the mirror is 1:60 from a 5 um
       M_REF.
     - s11 and gain rows
   * - A3
     - moderate
     - A third-width M2 makes the cascode node swing at twice the gate, and
       M1's Cgd and gds cost about 1 dB.
     - M2 is two thirds of M1, and C_OUT rises to 215 fF, which A1 covers.
     - gain row
   * - A4
     - moderate
     - R6 asks for a bypass of R_B, and the follower had no fast-charge pin.
     - FAST_CHARGE is added to bacwin_follower, which drives its own pfet
       switch across R_B.
     - wake row
   * - A5
     - moderate
     - A transmission gate at 0.84 V terminals at ss_cold has an off pfet half.
     - The fast-charge switches on R_F and R_ISO are nfets with half-size
       dummies to cancel their charge. With the cascoded mirror VBIAS sits at
       0.9 V at ss_cold, where the nfet across R_F has little overdrive, and
       VBIAS is still 16 mV under REF when FAST_CHARGE falls, so the case of
       the review holds there and stays open.
     - wake row at ss_cold (pending)
   * - A6
     - serious
     - A plain diode M_REF at VDS = VGS gives 28% less core current than the
       1:60 ratio, and the error moves with the corner.
     - M_REF has a cascode at M2's density gated by VCAS.
     - idd_on row; ac bench prints ``idd_ma``
   * - A7
     - moderate
     - The follower lost 3.6 dB to its body effect and to MS's output
       conductance.
     - MF sits in an isolated p-well with its body on RFOUT (deep n-well to
       VDD, junction counted as 40 fF), and MS is at L = 0.5. The loss is
       2.7 dB.
     - gain row; the drawn follower must carry the deep n-well
   * - A8
     - moderate
     - MS's Cgd carried OUT onto VBIAS and made MS a second load.
     - 2 pF decoupling on VBIAS inside the follower. It adds to the charge
       that the wake-up must deliver.
     - gain and wake rows

Review of the first circuit
---------------------------

The first circuit was read from its netlists, the ss_cold wake waveforms and a
.noise contribution breakdown at tt (M1 35%, Lg loss 26%, follower sink 11%,
M2 9% of the output noise at 4 GHz). Its findings are C1 to C7, and the
changes that answer them are A9 to A12 below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - Only Lg was retuned in the chi sweep, so a point was matched only
       where Re(Zin) happened to be near 50 ohm, and the first point that met
       -7 dB at tt was taken. chi sat on the S11 bound, with -6.96 dB at
       ss_hot and -6.63 dB at ff_hot, worst at 3.2 GHz.
     - A9: a shunt arm at RFIN makes the input a network of four reactances,
       retuned at each chi in its real and imaginary part, with chi at the
       least worst in-band F_match.
     - chi sweep table (``make chi``); s11 row at every corner
   * - C2
     - serious
     - The gain at 4.8 GHz binds: 10.38 dB at ss_hot nominal and 9.95 dB in
       one mismatch sample, where OUT falls to 0.61 V.
     - A10: a lower R_L with a larger series-peaking inductor, which raises
       the gain at 4.8 GHz and the headroom together.
     - gain and gain_mismatch rows at every corner
   * - C3
     - serious
     - The wake is charge limited at the slow corners: 100 uA into about
       8 pF, then a 64 to 68 ns tail through R_F and R_ISO after READY.
       316.7 ns at ss_cold.
     - A11: R_F, its bypass and C_DEC go, the DC block shrinks, and the
       default count becomes 7.
     - wake row at every corner; the wake bench's least count
   * - C4
     - serious
     - The locked gain_mismatch row ran its samples at tt only.
     - The lock runs them at every corner. The own row
       gain_mismatch_corners is removed.
     - gain_mismatch row
   * - C5
     - moderate
     - esd_above_vdd is 1.033 V at ss_cold. A shunt inductor at RFIN would
       carry the bench's current and hide the pair.
     - A12: a larger pair, and the ESD bench drives bacwin_esd alone with
       the pad.
     - esd rows
   * - C6
     - moderate
     - The crossings were not run.
     - ``make crossings`` outside CI, recorded in doc/crossings.rst.
     - crossings table
   * - C7
     - moderate
     - The sequencer's own current is absent from idd_off.
     - Kept as seq_power in signoff/pending until the flow exists.
     - seq_power, pending

Changes for the corners and the wake
------------------------------------

These changes were sized by sweeps on the schematic before any cell was
edited (whole circuit at tt, ss_hot and ff_hot, wake at ss_cold). The figures
in this table are from those sweeps and only size the change.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Case that the change answers, or that it opens
     - Change
     - Covered by
   * - A9
     - serious
     - C1. With a series match alone, Zin at RFIN runs from 32 - j35 ohm at
       3.2 GHz to 60 + j27 ohm at 4.8 GHz. A parallel resonator at RFIN
       cancels the input susceptance at both edges. It opens a DC path from
       the pad to VSS and adds the shunt inductor's loss.
     - A shunt arm at RFIN: a lumped inductor L_SH (Q = 10, about 2.5 nH)
       to VSS, in parallel with the pad, the ESD pair and a MIM capacitor
       C_SH in bacwin_esd (about 200 fF, top plate on PAD). At each Ls the
       chi sweep retunes Lg and L_SH for the least worst in-band S11 at tt,
       then runs S11, gain and NF at every corner. chi is taken at the least
       worst in-band noise figure at tt, or at the nearest point whose S11
       and gain hold at every corner. The sweeps put Ls near 0.25 nH
       (chi about 0.04) and Lg near 3.1 nH, with S11 about -10 dB at the
       worst corner. Once the blocks were drawn, the pair's wiring put 136 fF
       more on the pad, so C_SH was removed and the sweep now runs on the
       extracted blocks, where it puts Ls at 0.40 nH (chi 0.060).
     - chi sweep table; s11, nf, gain and stability rows
   * - A10
     - serious
     - C2. The pole of R_L and C_OUT sets the gain at 4.8 GHz, and the drop
       across R_L sets the headroom of M2 at ss_hot.
     - R_L from 150 to about 118 ohm (four strips of 470 ohm) and L_PK from
       3.5 to 5.5 nH. In the sweeps M2 keeps 0.46 V at ss_hot instead of
       0.39 V and the least gain there rises from 10.4 to about 13 dB.
     - gain and gain_mismatch rows; stability rows for the larger peaking
   * - A11
     - serious
     - C3. R_F and C_DEC only filtered the reference, whose noise the
       follower's 2 pF already shunts in band, and they left the tail that
       misses the wake at ss_cold. The DC block holds a third of the charge.
     - R_F, its fast-charge switch with its dummies, and C_DEC are removed,
       so VBIAS is the diode node of M_REF, decoupled by the follower's 2 pF.
       Fast charge bypasses R_ISO and R_B only. The DC block goes from 2.9 to
       2.0 pF, with Lg retuned. In the sweeps the supply current settles
       144 ns after ENABLE at ss_cold, so the least count there is 6, and the
       default CHARGE_CYCLES becomes 7 (READY 180 ns after ENABLE at the
       worst phase).
     - wake row at every corner; least count printed by the wake bench;
       ready_count row at the new default
   * - A12
     - moderate
     - C5. The pfet junctions at 100 fF leave 1.03 V at the cold corners.
       Their capacitance is no longer a cost once the shunt arm resonates the
       pad node.
     - More ESD devices. C_SH shrinks by the capacitance that they add, so
       the shunt capacitance at RFIN stays where the chi sweep puts it. The
       ESD bench drives bacwin_esd alone with the pad.
     - esd rows; the datasheet gives the current that L_SH must carry

Review of the changed architecture
----------------------------------

A9 to A12 were reviewed by hunting failing cases on a copy of the first circuit
with the changes made by hand (L_SH 2.54 nH with a 137 fF MIM, Ls 0.25 nH,
Lg 3.15 nH, R_L strips at l = 1.10, L_PK 5.5 nH, the bias changes of A11 and
32 ESD pfets), at the five corners, six crossings and 30 mismatch samples at
seven of them. No binding row failed. The faults found are V1 to V3.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - moderate
     - The ESD margin with 32 pfets is 2.3 mV at ss_cold (0.9977 V), and
       each doubling of the pfets buys only about 36 mV. A route of 0.25 ohm
       from the pad to the pair (two squares of met1) takes it to 1.0002 V,
       and 2 ohm takes the nfet side from 0.984 V to 1.004 V. The schematic
       has no route resistance and the extraction is capacitance only, so the
       rows would pass on a layout that misses.
     - 48 pfets and 8 nfets, with C_SH reduced so that the pad capacitance
       stays where the chi sweep puts it. The ESD bench puts an estimated
       1 ohm route between the bond pad and the pair.
     - esd_above_vdd and esd_below_vss rows, with the route in the bench
   * - V2
     - minor
     - A10 gave R_L as about 118 ohm, but strips of l = 1.10 give 133 ohm,
       because the end resistance does not scale with l (531 ohm a strip at
       tt). l = 0.84 gives 118 ohm, 13.8 dB at ss_hot and M2 at 0.54 V there.
     - R_L strips at l = 0.84 (four of 471 ohm). The stretch compression
       point is -19.4 dBm with them against -19.7 dBm at l = 1.10.
     - ac bench (gain, ``m2_vds_v``); compression bench
   * - V3
     - minor
     - The stretch compression point falls from -17.6 to -19.7 dBm at tt,
       because the small-signal gain rose by 2.8 dB. At Ls = 0.20 nH it
       misses -20 dBm.
     - None needed, since the row gates nothing. The README prints the row
       as missed if it does.
     - p1db row (compression bench, tt)

Checked and found sound in the same runs: the least gain (13.05 dB at ss_hot,
12.85 dB in the worst mismatch sample), the worst S11 (-10.07 dB at ff_hot,
-8.73 dB in a mismatch sample at the crossing of ss with low passives), the
worst noise figure (3.82 dB at ss_hot), the headroom of every device in the
signal path and the bias (least margin over VDSAT 0.15 V for M1), Rollett K of
at least 28 and delta of at most 0.72 from 0.1 to 20 GHz at eleven conditions,
no sustained ringing after current kicks into OUT, RFOUT, RFIN, VGATE, VBIAS
and VCAS, the wake (180.3 to 180.5 ns, READY at 9 edges, the current settled
139.5 ns after ENABLE at ss_cold), the clamp on disable (VBIAS under 10 mV
within 6.4 ns of ENABLE falling, idd_off at most 0.0037 uA), the noise that the
removal of R_F lets into VBIAS (the whole bias block 0.47% of the output noise
power at 4 GHz), and the CPU time (about 12 CPU-minutes for a whole run with
the new chi sweep). A 2 kV human-body pulse into RFIN with the shunt arm in
place peaks at +3.75 and -4.29 V on the pad against +6.19 V without it, with
0.67 A in L_SH. The models have no breakdown, so this only compares the two
circuits. The datasheet gives the current that L_SH must carry.

Changes for the sequencer on transistors
----------------------------------------

The wake bench now simulates the sequencer's routed netlist on the kit's
transistor cells, with the 50 MHz clock running through power-down, so its
current is in idd_off, idd_on and the wake. Two changes came with it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Case that the change answers, or that it opens
     - Change
     - Covered by
   * - A13
     - serious
     - C7. With ENABLE low and CLK running, the gate latch (transparent
       while CLK is low) and the stock clock tree on CLK toggle at 50 MHz. A
       first netlist with the latch toggling drew 0.33 uA at tt, and every
       10 fF toggled from VDD costs about 0.9 uA. A plain AND of CLK with
       ENABLE & RST_N ahead of the latch would race with the latch closing
       when ENABLE comes with CLK high.
     - The latch opens on ``~CLK & run_n`` and is cleared asynchronously
       while run_n is low. The clock tree is built on the gated clock alone,
       and the ports are not buffered, so in power-down CLK reaches one NOR
       and one AND input whose outputs stay low.
     - idd_off at every corner with the sequencer on transistors; seq_bench
       and seq_reset on the RTL; the five flow rows
   * - A14
     - moderate
     - The sequencer's cells make the trapezoidal rule ring in i(vdd)
       (262 uA peak to peak), and the gated clock's last falling edge half
       a period after READY draws 4% of the on current for 0.2 ns, so wake
       moves from 180.4 to about 190 ns. The old power-down window held 1.5
       clock periods.
     - ``.option xmu=0.45`` in the wake bench. wake_ns keeps the whole
       supply current. The least-count search reads the macro's current
       without the sequencer's and bisects the counts 0 to 7, on the
       assumption that a longer count only charges the bias further. The
       count-5 run and the search moved to their own bench, wake_count,
       so that the fault that reruns idd_off at every corner runs the
       1000 ns transient alone. Power-down windows of whole periods.
     - wake, idd_off, ready_count and ready_count_5 rows at every corner;
       least_charge_cycles (wake_count bench) in the datasheet

Review of the sequencer's clock gate
------------------------------------

A13 was reviewed by hunting failing cases on the RTL, on the routed netlist
with the kit's functional cell models, and on the routed netlist with the
kit's transistor cells and the flow's wire capacitance at tt. No fault was
found in the change. The three findings below were already in the design
before it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - moderate
     - ENABLE low for 0.30 to 0.40 ns during the count (CHARGE_CYCLES 3,
       CLK high, 50 ps edges, tt). Every flop clears, but ENABLE returns
       before BIAS_ON's clear reaches the output gates, so FAST_CHARGE
       re-rises to 0.86 V for 0.2 ns and CLAMP_N to 1.25 V for 0.4 ns.
       From 0.5 ns on the outputs are clean and the restart is right.
     - ENABLE and RST_N get a minimum pulse width of 1 ns, high and low, in
       the pin tables. STA cannot time it, because both pins are false
       paths. Measured at tt and ss_cold (see below), not at ff.
     - review run on the routed cells (tt, ss_cold)
   * - G2
     - minor
     - ENABLE low for 0.15 to 0.25 ns. CLAMP_N (an AND3 of ENABLE, RST_N
       and BIAS_ON) drops to 0.07 V for about 0.3 ns, but run_n, an AND2
       with 11 fF on it, only falls to 0.28 V or higher, so no flop clears
       and READY comes on the old schedule.
     - The pulse width of G1 covers it.
     - review run on the routed cells (tt)
   * - G3
     - minor
     - On the routed cells an ENABLE that rises up to 0.52 ns before a CLK
       edge misses that edge (tt), so the longest wake is about 1 ns longer
       than at the wake bench's phase, 0.5 ns after an edge, which the bench
       called the worst.
     - None in the circuit. The wake bench keeps its phase, so that
       ready_count counts from the next edge at every corner, and its
       comment states the extra nanosecond. The wake row has about 9 ns to
       spare.
     - wake row at every corner

Review of the built macro
-------------------------

The macro as built was reviewed with every binding row met on an ideal supply.
Its findings D1 to D5 and the changes that answer them are below. Figures are
from ``signoff sim`` runs on the extracted ESD pair, core and follower, unless
a row names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - VDD through 1 nH and 0.1 ohm, as a bond wire feeds it, with no
       capacitor from VDD to VSS. K fell below zero at every corner (-0.52
       at ff_cold, -0.12 at ss_hot) and S11 reached -0.11 dB in band at
       ff_cold. The ESD pfets' junctions carry the VDD ripple of the core's
       and the follower's RF current back to RFIN.
     - Every bench takes VDD through 1 nH and 0.1 ohm (the fixture, the
       blocks' own benches, the sizing decks and the model bench). A drawn
       block of damped decoupling, bacwin_decap (about 45 pF behind 3.2 ohm,
       MOS capacitors with MIMs above them), holds VDD down at RF and damps
       the bond wire's resonance near 0.78 GHz. A ground case with 0.1 nH in
       the macro's VSS return has rows of its own.
     - stability, stability_k_ground and stability_delta_ground rows at
       every corner; every locked row rerun with the supply network;
       supply_peak and damping rows of signoff/bacwin_decap.toml
   * - D2
     - moderate
     - The bench's reference rail was 1.8 V at every corner. With it at VDD,
       IBIAS sat 0.38 V under VDD at ss_cold, too little for a cascoded
       source.
     - The reference's rail follows VDD, and the fixture's reference is a
       cascoded pfet mirror. The input switch is 64 um in an n-well of its
       own on IBIAS (0.57 V of headroom at ss_cold on the schematic; 0.48 V
       with its well on VDD).
     - ibias_headroom row at every corner; headroom row of
       signoff/bacwin_bias.toml; IBIAS pin voltage by corner in the datasheet
   * - D3
     - moderate
     - The least worst in-band F_match lay at an end of the swept Ls at the
       slow corners, and the chi curve was shown at tt only.
     - Ls is swept from 0.025 to 0.7 nH. With the supply network the
       transistor sweep's placement of Lg and Lsh is repeated at the placed
       inductors until they settle (design notes). sizing/pick_chi.py fails
       when the least noise figure of any corner lies at an end, and the model
       prints whether its least F_match lies inside the sweep. The datasheet
       shows F_match against chi at every corner, from the model and from the
       transistors, and where S11 bounds the choice.
     - ``make chi`` (fails on an open end); model_chi_bracketed row at every
       corner; datasheet chi figure
   * - D4
     - moderate
     - The planted ESD fault patched the pair's schematic while the rows
       simulated its layout, so it was not caught, and the bias block's fault
       would have gone the same way once drawn.
     - Both slips are made in the schematic and the layout script together,
       and each fault's build redraws its block. The slipped layouts pass LVS
       against the slipped schematics.
     - esd_pfet_gate_on caught by idd_off; bias_switch_gate_inverted caught by
       model_nf, both in the CI run
   * - D5
     - minor
     - The set-up took three commands.
     - ``make`` makes ``build/venv`` from requirements.txt when it is
       missing, so a fresh clone needs ``make`` and ``make test``.
     - the two commands run on a fresh clone of 79fd736 with an empty HOME
       and 8 cores: ``make`` 878 s, ``make test`` after it 1143 s

Moving the mirror reference into the core
-----------------------------------------

To match M_REF to M1, the reference device and its cascode replica moved
from bacwin_bias into bacwin_core (A15), where they are drawn beside M1 and M2
with the same 2.5 um fingers, length and orientation. The core gains no port
(VBIAS, VCAS and VSS were ports already), and the replica became two fingers
of 2.5 um (20 uA/um against M2's 27 uA/um). Before the circuit was changed,
the change was hunted on a copy with the reference moved by hand and a stand-in
decoupling of 40 pF with 3 ohm, before and after, at the five corners: the ac,
noise and stability benches, the wake at tt, ss_cold and ff_hot, the least
count at ss_cold, the function at ss_hot, the compression at tt, the model at
every corner, 30 and 100 mismatch samples of the mirror at tt, the planted bias fault
at every corner, and a core netlist with sa and sb written in by hand. The hunt
ended before it wrote its own summary, and these rows are read from its runs.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A15
     - change
     - M_REF in the bias block, away from M1, matches it only as well as the
       floorplan lets two cells match.
     - M_REF and XMRC in the core, in rows beside M1's and M2's.
     - LVS of signoff/bacwin_core.toml; core_current row
   * - B1
     - moderate
     - The kit's BSIM4 carries the stress of the length of diffusion. With
       M_REF in a diffusion of one dummy on each side (sa and sb of 0.81 and
       1.29 um) against M1's long rows, the core current came to 6.31 mA at
       tt, 15% above the 5.48 mA with 16 dummy fingers on each side (sa and
       sb of 8.01 and 8.49 um).
     - M_REF and XMRC sit in rows of 16 dummy fingers on each side.
     - the hunt's run with sa and sb written in; Magic's extraction gives no
       sa or sb, so no row of the project sees this effect
   * - B2
     - minor
     - With the replica at 20 uA/um, REF_LOW sits 13 mV above D1 at tt where
       it sat 13 mV below, and the supply current falls by
       0.43 mA at ff_cold and 0.36 mA at ff_hot. The least gain falls by
       0.09 and 0.12 dB there.
     - None. The gain keeps more than 5 dB of margin.
     - gain and gain_mismatch rows
   * - B3
     - minor
     - The spread of the core current in 30 mismatch samples at tt grew from
       0.28 to 0.37 mA (sigma), the mirror ratio's from 2.8 to 3.8.
     - None. The spread of the gain stays far inside its margin.
     - gain_mismatch row at every corner
   * - B4
     - moderate
     - With the supply network (before the move), the least-count search
       found no count that settles at ss_cold, because the sequencer's edge
       currents reach the ideal source spread out by the bond wire and the
       decoupling.
     - The search averages the supply current over one clock period
       (design notes).
     - wake_count bench; least count in the datasheet

Checked and found sound in the same runs: the least gain (within 0.12 dB at
every corner), the noise figure (within 0.04 dB), K and delta (within 0.1 and
0.003), the wake (190.1 to 190.2 ns, READY at 9 edges), the power-down current
(unchanged), the function at ss_hot (16.42 dB before and after), the input
compression point at tt (-18.33 and -18.41 dBm), the model against .noise
(-0.13 dB at tt before and after), and the planted bias fault, still caught by
the model row (-1.05 dB at tt and -2.43 dB at ff_hot, -0.13 dB at ss_cold). With
10 fF of assumed coupling from each new route to the RF nets the least gain
fell by 0.18 dB at ss_hot and the noise figure rose by 0.09 dB.

Review of the macro on a real supply
------------------------------------

With VDD through its bond wire and the damped decoupling drawn, the macro was
reviewed on the extracted blocks with the supply's CI run, a sweep of bond-wire
and ground inductance, schematic decks with one return at a time on an
inductive ground, and 30 mismatch samples of the mirror. Its findings P1 to P5
and the changes that answer them are below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - moderate
     - With VDD through 1 nH and port 2 on the bench ground, least K over
       0.1 to 20 GHz fell to 1.40, 1.02, 0.72 and 0.35 with 0.1, 0.15, 0.2
       and 0.3 nH in the macro's VSS return at ff_cold, 0.92 at 0.2 nH at tt
       and 0.64 at 0.3 nH at ss_hot. With port 2 on the macro's VSS K stayed
       at 2.60 or more at every corner up to 0.3 nH. The decoupling alone on
       the inductive ground gave 0.85 (schematic, ff_cold), the core and the
       decoupling together -0.17.
     - Every bench takes 0.1 nH of ground in the fixture. Own rows at 0.3 nH
       with port 2 on the macro's VSS. The path is in the design notes, and
       the datasheet gives the largest ground inductance for both port
       references by corner.
     - stability_k_ground, stability_delta_ground (0.1 nH, port 2 on the
       bench ground), stability_k_weak_ground and stability_delta_weak_ground
       (0.3 nH, port 2 on VSS) at every corner; ``make ground-sweep``
       (doc/ground_sweep.rst); the ground_paths bench of the same sweep
   * - P2
     - moderate
     - ngspice's .sp noise refers the source's noise to the circuit
       temperature, so noise parameters taken straight from it read up to
       0.6 dB low at 85 C (3.22 dB against 3.79 dB from the noise bench at
       ss_hot).
     - Convert to 290 K, and test the Touchstone files against the noise
       bench at a hot and a cold corner as well as at tt.
     - Not covered yet. The Touchstone files and their tests come with the
       assembled macro, and this row stays open until they exist.
   * - P3
     - moderate
     - CI took 1440 s, the function transient 460 to 620 s a corner and the
       compression bench 379 s. A newcomer's ``make`` took 1379 s, most of it
       the nine typical benches one after another.
     - The function bench steps finely only in the tone window, the
       compression bench spends its points near the knee, ``make`` runs the
       typical benches side by side, and the ESD fault is aimed at a
       power-down operating point instead of the wake transient.
     - the wall time that ``.ci/run`` prints, and the newcomer's ``make`` and
       ``make test`` times in the README
   * - P4
     - moderate
     - M_REF, two of M1's fingers (0.75 um2), carried the mirror's whole
       mismatch. Over 30 samples at ss_cold M1's current spanned 4.50 to
       6.20 mA (sigma 7.3%) and the supply current 8.67 to 11.49 mA, and no
       row saw it.
     - M_REF is 24 of M1's fingers, fed 12 times IBIAS by a long-channel
       pre-mirror in the bias block (Q1 to Q4 below).
     - mirror_ratio row, 30 samples at every corner
   * - P5
     - moderate
     - The ratio was 54.1 to 55.7 by corner against the stated 1:60, because
       Ls drops about 6 mV under M1's source while M_REF sits on VSS, and the
       cascode replica ran at 50 uA a finger against M2's 68 uA.
     - The replica is 16 of M2's fingers, at M2's density. The core states
       the ratio as simulated, with the drop on Ls and the pre-mirror's own
       error in it.
     - mirror_ratio row; the core's comments and the design notes

The reference's pre-mirror
--------------------------

To answer P4 and P5, M_REF grew to 24 of M1's fingers with a 16-finger
replica, fed about 1.2 mA by a long-channel pre-mirror of IBIAS in the bias
block (an nfet pair on IBIAS and a pfet pair that sources 12 times IBIAS into
VBIAS). Before the circuit was changed, the proposal was hunted on a copy with
every block as schematic: 30 mismatch samples of the ac bench at the five
corners, the ac bench at 1.71 V, every bench of signoff/bacwin.toml at the
five corners, the wake at ss_cold, ff_cold and ff_hot with the supply current
after ENABLE falls, the mirror loop's response to a small signal at IBIAS, the
bias block's own bench, and a core netlist with sa and sb written in.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - moderate
     - The plain pre-mirror moved the ratio with corner and supply. M1/IBIAS
       was 53.16 (tt), 53.08 (ss_hot), 51.12 (ss_cold), 53.34 (ff_cold) and
       54.87 (ff_hot), a spread of 7.3% against 4.9% before. MNO's VDS was VDD
       less MPI's VSG, 0.40 V at ss_cold against 0.79 V on MNI, and MPO's VSD
       0.81 V against MPI's 1.31 V. The 150 samples spanned 0.924 to 1.065 of
       the tt ratio.
     - MNI and MNO each sit under a cascode on VCAS, with MNI's gate taken
       above its cascode, so both drains sit at the same voltage (MNO/MNI
       0.9998 to 1.0006 over the corners, schematic). MPI and MPO are
       low-threshold pfets at L = 2, so MPI's VSG (0.83 to 1.08 V) lies near
       MPO's VSD (0.80 to 1.09 V). On the extracted blocks the ratio is 54.53
       (ss_cold) to 57.40 (ff_hot), and the core states the middle, 56.0.
     - mirror_ratio row, 30 samples at every corner
   * - Q2
     - minor
     - Stated at the geometric 57.5, the row failed at every corner (0.889
       nominal at ss_cold), because the drop on Ls and the pre-mirror's VDS
       errors are left out.
     - Only the simulated ratio is stated, in the core's comments and the ac
       bench.
     - mirror_ratio row
   * - Q3
     - minor
     - benches/bias.sp kept copies of the old two-finger M_REF and XMRC. With
       the pre-mirror they took 1.2 mA, VBIAS sat at 1.63 to 1.75 V, and the
       block's only row (headroom) still passed.
     - The copies have 24 and 16 fingers, and two rows bound VBIAS (0.7 to
       1.0 V) and the pre-mirror's gain (11.5 to 12.5). The old copies fail
       both (1.58 V, 6.9 to 8.7).
     - rows vbias and pre_mirror of signoff/bacwin_bias.toml
   * - Q4
     - minor
     - Power-down was slower. The VBIAS clamp fought MPO's 1.15 mA until a
       small pull-up lifted MPI's gate: 560 uA 5 ns after ENABLE fell at
       ss_cold and 1.45 uA after 40 ns, against 146 uA and 0.019 uA before.
     - The VCAS clamp turns both cascodes off at once, so nothing pulls MPO's
       gate down, and the pull-up is 4 um. MPO carries 81 uA 5 ns after
       ENABLE falls at ss_cold and 0.0001 uA after 10 ns (schematic).
     - idd_off row, whose second window starts 205 ns after ENABLE falls

Checked and found sound on the proposal: the mismatch sigma of M1/IBIAS (1.4
to 1.8% by corner against 5.3 to 6.7% before), the stress of the drawn
diffusion (0.17% on the ratio against 0.9% before), the headroom of MPO, MNO
and the IBIAS pin (0.580 V at ss_cold), the wake (180.9 to 190.2 ns, the
pre-mirror and VBIAS settled about 88 ns before READY at ss_cold), the mirror
loop (no peaking from 0.1 MHz, 10.6 to 14.1 MHz of bandwidth set by R_ISO),
the power-down current, the noise figure (0.02 to 0.04 dB higher at 4 GHz, from
M1's slightly lower current), the least gain, K and the input compression point.

The low-gain step
-----------------

The step steers M2B's share of the cascode current into M3, a second cascode
device with its drain on VDD (design notes). Before the circuit was settled,
the proposal was hunted on a copy with the extracted core, its M2 re-gated
by hand, and the new devices as schematic: the step, gain, S11 and noise
figure in both modes at the five corners, K and delta in both modes with
both ground references, the OUT and D1 operating points and the follower in
the low-gain mode, the supply current, the low-gain compression point, the
mode change in transient with the channel charge of the switches on VCAS and
D1, and the sequencer's GAIN_LOW path in its testbench.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - blocking
     - The pass switches as pfet_01v8_lvt at L = 0.15 had no model. The kit
       bins that device from L = 0.35 only.
     - pfet_01v8 at L = 0.15, each in a well on VCAS.
     - every bench of the low-gain mode runs; LVS of bacwin_core
   * - T2
     - blocking
     - With a steering device 40 fingers wider than the 27 first chosen,
       the low-gain mode drew 0.10 to 0.13 mA more than the high-gain mode.
     - A narrower pair (now M2A 14 and M3 33 fingers, T9), so D1 sits lower
       in the low-gain mode and M1's current falls a little.
     - idd_low row (tt); the low_gain bench prints the difference at every
       corner
   * - T3
     - blocking
     - With M2B's and M3's gates held only through the pass pfets, the step
       was 9.44 dB at ss_hot.
     - 2 pF of MIM from each switched gate to VSS.
     - gain_step row at every corner; core_step row of bacwin_core with the
       wrong-phase fault
   * - T4
     - blocking
     - The wider steering device gave a low-gain noise figure of 10.31 dB at
       ss_hot, most of it the partition noise of D1's current between M2A
       and the steering device.
     - The narrower M3 (9.63 dB at ss_hot with 27 fingers, 9.67 dB with the
       33 of T9).
     - nf_low row at every corner; model_nf_low row
   * - T5
     - moderate
     - Without the gate caps the high-gain mode lost 1.33 dB of gain and
       gained 0.43 dB of noise figure at ss_hot, because M2B's gate moved
       with D1.
     - The caps of T3. With the drawn core the high-gain mode costs 0.18 dB
       of least gain and 0.09 dB of noise figure at ss_hot against the macro
       without the step (14.72 against 14.90 dB, 3.89 against 3.80 dB).
     - gain and nf rows at every corner
   * - T6
     - blocking for CI time
     - The first gain-switch bench took 1276 CPU seconds at tt.
     - One bench for each direction, with the bias controls held at their
       on levels so that the analog blocks start on, while the sequencer
       still passes GAIN_LOW to STEP_ON and raises READY, at the second
       clock edge with CHARGE_CYCLES at 0. Each bench runs 50 ns of tone,
       from 10 ns before STEP_ON moves, with GAIN_LOW's edge at the slowest
       clock phase.
     - gain_switch and gain_switch_up rows; the CI wall time
   * - T7
     - minor
     - The compression search ended at -10 dBm, short of the low-gain mode's
       compression point.
     - The low-gain search runs to +2 dBm.
     - ip1db_low row
   * - T8
     - moderate
     - A GAIN_LOW pulse shorter than a clock period closed the sequencer's
       clock gate with its two synchroniser flops disagreeing (366 failures
       in the testbench).
     - The gate opens on either flop differing from its input.
     - sequencer testbench (seq_bench row)
   * - T9
     - blocking
     - Found on the first extracted run: with M2A 12 and M3 27 fingers the
       low-gain mode compressed by 1 dB at -10.06 dBm (tt). D1 swung 0.18 V
       peak at -10 dBm and M1 neared triode.
     - M2A 14 and M3 33 fingers, which lower D1's impedance: -9.65 dBm, at
       0.04 dB of low-gain noise figure and 0.09 mA of idd_low's margin.
     - ip1db_low row
   * - T10
     - minor
     - Found on the first extracted run and traced on the schematic wake at
       tt: after ENABLE falls, VCAS is clamped to VSS, but the pass pfet XPK
       leaves VKEEP's 2 pF at 0.335 V, under the pfet's threshold. M2B stays
       slightly on and holds D1 at 0.33 V (0.06 V before ENABLE), and the
       supply current rises with it. The power-down current 205 to 285 ns after ENABLE
       falls is 0.0152 uA at tt and 0.151 uA at ff_hot (extracted), against
       0.0042 and 0.140 uA before the step.
     - Not built yet: an nfet from VCAS to VKEEP gated by STEP_ON_B, which
       with XPK makes a transmission gate and takes VKEEP to VSS in
       power-down.
     - idd_off row (met, 0.151 uA against 2 uA at ff_hot)
   * - T11
     - minor
     - Pin tables called READY settled; it ends the fast-charge count and
       stays high through a GAIN_LOW change. The datasheet opened with a few
       nA of power-down current.
     - READY's entries and the opening corrected.
     - documents only

Seen and left as they are: without the caps, the switches' channel charge
pulled VCAS down by 0.16 V for a few nanoseconds at each edge; with the caps
the dip is smaller than the ripple of the tone. At each mode change D1 dips
while both steering gates are partly off, for about the 1 ns that the
pull-downs take. The follower's gate is kicked 0.6 V above VDD for 3 ns by
the step in OUT's DC level. The mode change keeps READY high, and the tone's
gain settles within 1 dB 58.4 ns after GAIN_LOW's edge in each direction at
the slowest clock phase, 40 ns of which is the synchroniser (gain_switch and
gain_switch_up, extracted, tt).

Checked and found sound in the same runs: least K in the low-gain mode 1.33
with port 2 on the bench ground and 12 or more with 0.3 nH of ground and port
2 on VSS, S11 in the low-gain mode -11.6 dB or lower, gain in the low-gain
mode 4.07 dB or more, the wake in the low-gain mode (180.9 to 190.2 ns), and
the whole circuit woken in the low-gain mode (5.2 to 5.9 dB of 4 GHz gain).
On the drawn core (the CI run of 7db13ca) these are K 1.26, S11 -11.23 dB,
gain 4.23 dB and a function gain of 5.56 dB, each at its worst corner.

The power-down current moved although STEP_ON is held low in power-down (T10
above).

Limits of the project's own checks
----------------------------------

The stability_bias row only catches a stability port coupled to RFOUT without
a DC block. With the block in place, both operating points of the stability
bench are equal by construction, so the row reads 0 mV at every corner and
guards the bench, not the circuit. The wake bench's measuring windows (85 to
125 ns, 560 to 600 ns and 905 to 985 ns) are numbers tied to its scenario
(ENABLE at 130.5 ns and falling at 700 ns, CLK from 10 ns every 20 ns) and
must be moved by hand if the scenario changes.
