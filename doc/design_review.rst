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
