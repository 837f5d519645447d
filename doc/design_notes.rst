Design notes
============

Each entry is a failure met while building the circuit, with its cause
and the fix that went in. Figures are from ``signoff sim`` runs on the
schematic at tt unless a corner is named.

Sizing
------

fT read 60% high from the gm/ID table
    The first table took fT from the BSIM4 ``cgg``, which leaves out the
    overlap capacitance. In this kit the overlaps are a third of the gate
    capacitance, so at 17 uA/um the table said 42 GHz where the device gives
    26 GHz. The deck now adds ``cgso`` and ``cgdo`` (checked against the gate
    current of an .ac run, 7.39 fF against 7.43 fF for one 6 um finger).

Sizing decks and signoff disagreed by 0.7 dB in S11
    The kit's ngspice start-up file sets ``ngbehavior=hsa``, under which a
    multi-finger device is binned by its finger width. The sizing decks ran
    without it, so M1 (120 fingers of 2.5 um) was binned as a 300 um device and
    carried 20% more current than under signoff. The sizing folder now gets a
    ``.spiceinit`` with the same settings.

M1 at 550 um gave 7.8 dB from EMF to OUT
    The plan's 420 fF for 550 um left out the overlap capacitance. At 540 um the
    gate carried 0.68 pF, and with the Miller term on Cgd about 1 pF, so the
    series match had a Q well under one and the gate saw a third of the EMF.
    M1 is now 300 um, which gives Cgs = 0.24 pF and Cgd = 0.075 pF, close to the
    least that holds S11 under -7 dB.

The mirror gave two thirds of its ratio
    M_REF as a plain diode sits at VDS = VGS (0.78 V) while M1 sits at 0.35 V.
    At L = 0.15 that difference is 28% of the drain current. M_REF now has a
    cascode at M2's density, gated by VCAS, so its drain sits where M1's does.

Core
----

A cascode of a third of M1 cost 1 dB
    With M2 at a third of M1 the cascode node swung twice as much as the gate,
    so the Miller term on M1's Cgd and M1's own gds took a large part of the
    signal current. M2 is now two thirds of M1. C_OUT rose to 215 fF as a
    result, which the shunt-peaking inductor covers.

9 mA into 100 ohm gave less gain than 6 mA into 150 ohm
    With ID*R_L held at 0.9 V the gain goes with gm/ID, and the width is fixed
    by the match, so a lower current density gives more gain. At 6 mA the gain
    at 4.8 GHz was 1 dB higher than at 9 mA, for 0.2 dB more noise figure. The
    core now runs at about 5.5 mA with R_L = 150 ohm.

The resistor load alone gave 8.9 dB at tt
    C_OUT of 215 fF with 150 ohm puts the output pole at 4.9 GHz. The lumped
    series-peaking inductor of 3.5 nH in series with R_L lifts the least gain
    to 12.7 dB at tt, 10.4 dB at ss_hot and 12.6 dB at ff_hot (ac bench).

The chosen chi sat on the S11 bound
    With only Lg retuned, the worst in-band noise figure fell steadily as chi
    fell while S11 rose, so the first point that met -7 dB was taken and
    ss_hot and ff_hot missed S11 by up to 0.4 dB. The input was only matched
    where Re(Zin) happened to be near 50 ohm, and it ran from 32 - j35 ohm at
    3.2 GHz to 60 + j27 ohm at 4.8 GHz. A shunt inductor at RFIN now resonates
    the pad capacitance, and the sweep retunes Lg and Lsh together at each
    chi. F_match then has an interior minimum at chi = 0.0375, with S11 at
    -9.8 dB at the worst corner.

The minimax match cost noise figure
    Retuning Lg, Lsh and the shunt capacitance together for the least worst
    S11 drove the network to 2.2 nH and 0.54 pF at Ls = 0.25 nH, with S11 at
    -13.7 dB and a noise figure at tt of 2.98 dB. The same Ls with only 0.2 pF
    added gave -11.5 dB and 2.78 dB, because the shunt inductor's loss grows
    as its value falls. The shunt capacitance is therefore fixed (307 fF of
    ESD pair and C_SH beside the 80 fF pad) and the sweep tunes the two
    inductors.

150 ohm left M2 0.39 V at ss_hot
    The largest drop across R_L is at ss_hot, where one mismatch sample of
    30 left M2 with 0.31 V and 9.95 dB. R_L is now 118 ohm with the peaking
    inductor raised from 3.5 to 5.5 nH, which gives 13.8 dB and 0.54 V at
    ss_hot. The strips at l = 1.10 gave 133 ohm, not the 118 ohm that their
    length suggested, because the end resistance of res_high_po does not
    scale with l, so they are drawn at l = 0.84.

Follower
--------

The first follower lost 5.1 dB
    MS's gate-drain capacitance carried OUT onto VBIAS, and MS then acted as a
    second load of several mS. A 2 pF decoupling capacitor on VBIAS in the
    follower took the loss to 3.6 dB.

3.6 dB of follower loss
    The body effect of MF (gmb 1.5 mS against gm 19 mS) and the output
    conductance of MS at L = 0.15 (1.9 mS) were both comparable to the load.
    MF now sits in an isolated p-well with its body on RFOUT, and MS is drawn at
    L = 0.5. The loss is 2.7 dB at 4.8 GHz and RFOUT rose from 0.66 V to 0.83 V.
    The p-well junction is counted as an estimated 40 fF on RFOUT.

Bias and wake-up
----------------

The wake at ss_cold missed by 117 ns
    100 uA had to charge about 8 pF on VBIAS and VGATE, and when FAST_CHARGE
    fell VBIAS was still 20 mV short and recovered through R_F and R_ISO with
    a 64 to 68 ns time constant. R_F, its switch and C_DEC were removed, so
    the diode node is VBIAS itself, and the DC block went from 2.9 to 2.0 pF.
    The supply current now settles 144 ns after ENABLE at ss_cold.

A wider R_ISO bypass cost 0.3 dB of gain
    Tripling the switch across R_ISO (w = 30 with its dummies) took the ss_cold
    settling below READY at every count, but its junctions and overlaps sit
    on the M1 gate. The least gain at tt fell by 0.31 dB and the noise figure
    rose by 0.23 dB, so the switch stays at w = 10 and the default count is 7.

Transmission gates did not help the fast charge at ss_cold
    With 0.84 V terminals at ss_cold the pfet half of a gate is off (390 kohm at
    W = 30). An nfet with its gate at VDD still has 0.86 V of overdrive and
    gives 1.0 kohm, so the fast-charge switches are nfets.

Opening the fast-charge switches kicked M1 by 6%
    The channel and overlap charge of the switches landed on VBIAS and VGATE.
    Half-size dummies on each node, each split between the switch's own edge
    and a second, slightly later edge, and a smaller switch on VGATE brought
    the kick to about 1%.

The reference ran out of compliance at ss_cold
    The input switch's pfet needed a large source-gate voltage, and IBIAS rose
    to 1.47 V with only 94 uA. The pfet is now 16 um, and IBIAS sits at 1.32 V.

The reference carried M1's whole spread
    With M_REF two of M1's fingers (0.75 um2), M1's current spanned 4.50 to
    6.20 mA over 30 mismatch samples at ss_cold (sigma 7.3%), and M1/IBIAS was
    54.1 to 55.7 by corner against the 1:60 that the core gave. M_REF is now
    24 of M1's fingers and its replica 16 of M2's, each at its device's
    density, fed 12 times IBIAS by a long-channel pre-mirror in the bias block.
    Over 150 samples (30 at each corner, extracted blocks) M1/IBIAS lies within
    0.931 to 1.064 of the stated 56.0, at 1.5 mA more supply current.

The plain pre-mirror followed the corners
    With MNO's drain at VDD less MPI's VSG, MNO saw 0.40 V at ss_cold against
    MNI's 0.79 V, and the ratio spread by 7.3% over the corners. Cascodes on
    VCAS now hold both nfet drains at one voltage, and low-threshold pfets at
    L = 2 leave MPI's VSG near MPO's VSD. L = 1 left 6.5% on the pfet ratio
    over the corners, L = 4 under 1% for three times the gate that 100 uA must
    charge at wake. A first cascode of 4 um left MNI's drain at 0.14 V, in
    triode at ss_hot, so the cascodes are 20 um.

The bias bench passed with a stale reference
    benches/bias.sp carries its own copy of the core's reference, and the old
    two-finger copy took 1.2 mA from the pre-mirror with VBIAS at 1.6 V while
    the headroom row still passed. Rows on VBIAS and on the pre-mirror's gain
    now fail such a copy.

The low-threshold pfets leak in power-down
    MPI and MPO (400 um of low-threshold pfet at L = 2) leak about 0.12 uA at
    ff_hot with their gates at VDD, which takes the power-down current there
    from 0.017 to 0.14 uA. The limit is 2 uA, and a standard pfet left the
    cascodes no headroom at ss_cold.

ESD
---

The ESD pair missed 1.0 V at the cold corners
    Sixteen pfets gave 1.033 V above VDD at ss_cold. Each doubling of the
    pfets buys only about 36 mV, because a fixed body resistance sits in each
    instance, and a route of 0.25 ohm from the bond pad would have taken 32
    pfets over the limit. There are now 48 pfets and 8 nfets (0.990 V and
    0.961 V at ss_cold with 1 ohm of route in the bench), and C_SH is smaller
    by the capacitance that they add.

The first ESD pair clamped at 1.47 V
    The kit's junction model gives no forward current along the gate edge and
    puts a fixed body resistance on every instance. Devices of 1 um fingers,
    six nfets and sixteen pfets, clamp at 0.95 V at tt for about 100 fF.

Layout
------

Magic counted the dummies' junctions twice
    An end dummy with both strips on one net was given that net's whole
    junction area on top of the area that the real fingers already carried,
    which put 85 um2 more on D1 and 54 um2 more on SRC of the extracted core,
    0.5 dB of gain at tt. The dummies now have their outer strip and gate on
    VSS, so they are real devices (XDM1, XDM2 in the core's schematic) and
    the areas come out once.

The pad wiring of the ESD pair came to 136 fF
    The first cut ran met1 drain strips beside the gates and across a gate bar,
    which Magic charged at about 5.4 fF a pfet, 241 fF in all. The drains now
    leave in li past the gate ends and there is no upper gate bar, which left
    136 fF, most of it the li drain strips beside the gates. With C_SH the pad
    node came to 444 fF against the 307 fF that the match was tuned for, so
    C_SH was removed (383 fF without it) and the chi sweep now runs on the
    extracted blocks.

The extracted core missed S11 at ff_hot
    With the core alone extracted and the inductors of the schematic sweep,
    S11 was -6.9 dB at ff_hot. The 33 fF from VGATE to VSS and the 18 fF from
    IN to VSS were worth 0.7 and 0.6 dB there. The chi sweep retunes Lg and
    Lsh on the extracted blocks, which brought S11 to -12.1 dB at the worst
    corner.

The sweep's tuner fell into two families of solutions
    Nelder-Mead from one start point found Lg near 2.9 nH at the two lowest
    Ls and near 2.3 nH above them, so F_match jumped between neighbouring
    points and the fallback picked the worst point of the second family. One
    run at tt now gives the core's impedance behind Lg and the pad's
    admittance, and Lg and Lsh are placed by calculation over a 20 pH grid and
    refined. The split reproduces the run's S11 to 1e-6 dB.

A gate bus in li alone had tens of ohms
    M1's lower li gate bus would have put about 40 ohm in series with the gate,
    which the capacitance-only extraction does not see. It is strapped in met1,
    met2 and met3 every fourth drain strip, about 2 ohm for 9 fF on VGATE.

Resistor heads swapped
    res_high_po returns its heads top first; reading them bottom first shorted
    OUT to LD and VBIAS to VGATE in LVS.

Implant and marker gaps between neighbouring devices
    Each R_L strip's own rpm and psdm, and the per-device implants of the ESD
    rows, left gaps of 0.15 to 0.19 um (rpm.2, psdm.1, nsdm.1). One implant
    and marker now cover each array.

Tap strips that crossed
    A vertical tap strip laid over a horizontal one put contacts on top of
    each other (licon.2, ct.1). The vertical strip now stops at the horizontal
    one's edge, or the link is made in met1.

A row of MS was open
    The upper row of MS reached VSS only through the substrate, because its
    tap strip was not joined in metal to the lower one. A met1 strap joins
    them.

The follower's p-well junction is not extracted
    Magic gives only a fixed area term from the p-well to the deep n-well,
    4.6 fF, while the kit's junction model gives 17.6 fF at 1 V for the drawn
    38 um2. The top level carries the kit's diode at the drawn area and
    perimeter, which counts the small area term twice.

Extracted blocks are slow to simulate
    The extracted ESD pair has one device a finger, 832 in all, and the core
    over 200. The function transient went from about 10 s to about 7 min a
    corner, and the wake bench from 3 s to 2.5 min, so a whole run of
    signoff/bacwin.toml takes about 18 minutes. Longer fingers would cut the
    ESD count, but 4 um fingers raised the pad to 1.026 V above VDD at
    ss_cold, because the forward current comes from the strip ends.

Damping resistors of the shortest drawable length
    Magic reads a res_high_po body 0.16 um shorter than drawn and asks 0.35 um
    of it, so the kit's least length of 0.5 um fails its rules. The strips of
    the decoupling are 0.51 um long, which costs 0.6 ohm a strip.

Implant gaps and contacts at strip ends
    The decoupling's resistor implant sat 0.275 um from the tap implant where
    0.38 um is needed, and the end contacts of the outer tap strips had less
    than 0.12 um of tap beyond them. The implant now runs across the gap and
    the contacts stop 0.15 um from the ends. The bias block met the same
    contact rule (a p-tap must overlap its contact by 0.12 um along the strip),
    and the core's ring now grows in whole contact pitches.

The mirror reference in a short diffusion read 15% high
    The kit's BSIM4 carries the stress of the length of diffusion. With M_REF
    in a diffusion of two fingers and one dummy on each side, and M1's fingers
    given the sa and sb of their rows, the core current came to 6.31 mA at tt
    against 5.48 mA with M_REF in a diffusion as long as 16 dummy fingers on
    each side. Magic's extraction gives no sa or sb, so only the drawing can
    hold this, and M_REF and its cascode replica sit in rows of 16 dummies on
    each side.

Uneven coupling round the fast-charge switch
    The first routing of the bias block gave FAST_B 0.68 fF to VBIAS against
    0.38 fF to VGATE, from a VBIAS riser that crossed both control tracks. The
    switch row is now mirrored about XF2 with the VBIAS route taken round the
    top of the cell, which leaves 0.39 and 0.39 fF.

Benches and tools
-----------------

Noise figure of 89 dB
    ngspice gives ``inoise_spectrum`` in V/sqrt(Hz). The formula squares it.

``pi`` in a parameter expression stops ngspice
    The parameter parser does not know ``pi`` (only the control language
    does), so the inductor's loss resistor is written with the number.

Vectors vanished between analyses in a control loop
    A vector belongs to the plot that was current when it was made, and is lost
    with it. Scalars that cross analyses are kept in control variables.

Sequencer model
    ``ngspice vlnggen`` names its library after the first argument ending in
    ``.v`` and exits with status 0 when Verilator fails, so the make rule links
    the wrapper as ``.v`` and checks that the library exists. A missing library
    is only a message in plain ngspice, which then holds every output low, so
    the benches run the model only through signoff, which fails on that
    message. Two d_cosim instances of one library crash ngspice, so a deck
    holds one sequencer.

``make`` ran the typical benches one after another
    A newcomer's ``make`` spent about 11 minutes in the nine typical benches,
    one ngspice at a time. ``make`` now hands them to one ``signoff sim`` with
    ``-j`` set to the machine's cores, one ngspice thread a run, and prints
    the one table that run writes. On a fresh clone of 006210d ``make`` took
    460 s, 270 s of it in the typical benches.

The ESD fault reran the wake bench
    The planted ESD fault was caught by idd_off, so its copy ran the wake
    transient at five corners, two at a time, for about 400 s of CI. An
    operating point with the controls held clamped (the off bench, row
    idd_off_static) shows the same slip in seconds (756 uA at tt, schematic).
    The bias fault stays on the model row, because one circuit fault must
    move a figure of the model, and the model bench is the shortest that
    prints one.

The typical table waited on the compression bench
    With the typical benches side by side, ``make`` waited about 5 minutes on
    the compression bench, one ngspice working through eight transients. The
    search now starts its 4 dB steps at -26 dBm and stops bisecting at a
    1 dB bracket, six runs at tt, and gives -18.40 dBm against -18.38 dBm from
    the eight runs (``signoff sim`` at tt, extracted blocks, commit b94f8db).

Icarus left the flops unknown in reset
    With ENABLE low from time zero, the asynchronous clear never saw an edge.
    The clear is now ``always_comb``, which runs once at time zero.

Noise model
-----------

numpy took five cores
    On the first hand run of the model bench, Python used about five cores,
    because numpy's maths library starts a thread a core. The make target sets
    ``OMP_NUM_THREADS``, ``OPENBLAS_NUM_THREADS`` and ``MKL_NUM_THREADS`` to 1.

The paper's chi terms as printed
    Eqs. (22) and (23) of the paper print chi squared where the product Xs*Bf
    of eq. (24) belongs. Read with Xs*Bf they agree with eqs. (18) to (20)
    applied to the matrix of eq. (11), which a test checks. The second form of
    eq. (27) and eq. (29) are garbled in the text, so F_match uses eq. (26)
    with the first form of eq. (27).

Noise figure of nan for a noiseless two-port
    scikit-rf's ``nf()`` divides 0 by 0 for Yopt when the noise matrix is zero.
    The model returns a noise factor of exactly 1 then.

One merged M1 gave 3% more drain noise than its fingers
    A single instance of w=300 nf=120 carries one body-resistor network where
    the extracted layout has 120, and its drain noise came out about 3% high.
    The bench simulates one finger of each group of identical devices and
    scales by the count.

.noise read stale operating points
    The ``noise`` command makes its own plot current, so operating-point
    values read after it came from the wrong plot. They are read before it, and
    the input source carries an AC value.

Supply and ground
-----------------

The macro oscillated on a bond wire
    With VDD fed through 1 nH and 0.1 ohm and no decoupling, K fell to -0.52
    at ff_cold, -0.12 at ss_hot and below zero at every corner, and S11
    reached -0.11 dB in band at ff_cold. The core's and the follower's RF
    current flows through VDD, and the ESD pfets' junctions carry the VDD
    ripple back to RFIN. bacwin_decap now holds VDD down at RF (45 pF behind
    3.2 ohm), which brings K back above 3 with an ideal ground.

Damping traded the ideal ground against the ground case
    With an ideal capacitor of 50 pF, 2 ohm in series gave K of 4.45 at ff_cold
    with an ideal ground but 1.31 with 0.1 nH in VSS, and 5 ohm gave 2.06 and
    1.31, with ss_hot going the other way (8.15 and 1.18 against 3.77 and
    1.43). 10 pF was too small at any resistance (K 1.11 at ff_cold with 2 ohm).
    3.2 ohm in front of about 45 pF is the middle of that range, and it is
    what 32 of the shortest res_high_po strips of 5.73 um give in parallel.

0.1 nH in VSS leaves K near 1.3 at 20 GHz
    The least K of the ground case sits at the top of the range, where S12 and
    S21 are both about -10 dB. The shared ground inductance (12.6 ohm at
    20 GHz) with the ESD junctions on one side and the mixer load's 100 fF on
    the other makes an almost lossless path between the ports, so K tends to
    one from above. The decoupling's resistance adds loss to that path, which
    is why K with 0.1 nH rose with the damping in the sweep above.

IBIAS sat 0.38 V under VDD at ss_cold
    Once the reference's rail followed VDD (1.71 V), the input switch of
    16 um dropped 0.41 V at 100 uA over VBIAS at 0.91 V. Widening the pfet to
    64 um helped less than expected (0.48 V) because its body sat at VDD, a
    back bias of 0.5 V. In its own n-well on IBIAS it leaves 0.57 V.

The fixture's reference lost current with 0.5 V of headroom
    The plain pfet mirror of the first fixture gave 97.6 uA with 0.71 V across
    it at ss_cold and 95.7 uA with 0.51 V. The fixture now has a cascoded
    mirror of 40 um devices, which gives 99.4 uA with 0.51 V, so that the
    headroom row describes a source an integrator can build.

The chi sweep's tuner lost the match with VDD on a bond wire
    The sweep splits the input into the pad side and the core side from one
    run and places Lg and Lsh by calculation. With VDD no longer an AC ground,
    the pad's current through the ESD pfets depends on the core's current, so
    the split held only at the run's own inductors. The worst in-band noise
    figure then fell all the way to Ls 0.025 nH (2.64 dB at tt, S11 -5.1 dB),
    because the placed network was no match at all. The run is now repeated
    at the placed inductors, at most four times, until they move by 5 pH or
    less. The least F_match lies inside the sweep at every corner again.

The least-count search read no count at ss_cold
    With the bond wire and the decoupling in the supply, the sequencer's edge
    current reaches the ideal source late and spread out, so the difference of
    the two currents swings by about 2% at each clock edge after READY while
    the bias itself is settled to 0.5%. The search now averages the supply
    current over one clock period, which keeps the sequencer's charge per
    period and drops its timing.

The ESD fault changed only the schematic
    The rows simulate the pair from its layout, so a slip in the schematic
    alone did not reach them. The planted slip is now made in the schematic
    and the layout script together, with the gate bar of one pfet taken to
    its own contact and joined to the nfets' ring in met2. The pair still
    passes LVS against the slipped schematic and fails it against the
    correct one.

A test board's output port closes a loop through the ground bond
    With 0.3 nH in the macro's VSS return and port 2 on the bench ground, K
    fell to 0.30 at ff_cold, and with port 2 on the macro's VSS it stays at
    3.14 (ground_paths bench of ``sweeps/bacwin_sweeps.toml``, ff_cold,
    extracted blocks, commit 9a8ccf8). With one return at a time on the
    inductive ground and the others on the bench ground, Ls, Lsh, the core,
    the bias block, the follower, the ESD pair and the mixer load each leave K
    at 2.57 or more. The decoupling alone takes it to 0.50, and the core with
    the decoupling to -0.36. The decoupling is where the core's and the
    follower's RF current return from VDD, so with port 2 on the bench ground
    the output current has to cross the ground bond to reach it. The voltage
    across the bond moves the macro's VSS and VDD against the bench ground
    that the pad and port 1 sit on, and Lsh, Ls and the ESD junctions carry
    it back to RFIN. With port 2 on the macro's VSS the output current closes
    on the die. A second bond of its own for the decoupling (K 0.11) or for the
    follower and the mixer load (0.49), or twice the damping resistance (0.41),
    does not bring K back. What raises the test-board limit is less shared
    inductance (parallel ground bonds or a down-bond, since K is 1 near
    0.15 nH), or a board that takes RFOUT against the macro's own ground.

The ground bond did not move the best Ls
    We expected the chi sweep to choose about 0.1 nH less Ls once the ground
    bond was in the source loop. It chose 0.450 nH against 0.425 nH before,
    and the model put its own optimum at 0.45 nH at tt with and without the
    bond. The bond carries the input current alone, because M1's drain current
    returns through the decoupling on the die, so it adds series inductance
    that Lg and Lsh absorb and no real part. chi counts Ls alone.

Sequencer flow
--------------

A clock tree on CLK would toggle in power-down
    The stock clock-tree step built a tree on CLK through the gate's AND and
    NOR, with delay buffers that balance the gate latch, and every one of them
    toggles with the clock while the macro is powered down. The tree is now
    built on the gated clock alone (``CTS_ARGS`` with ``-clk_nets
    gated_clock``), with clkbuf_2 and no dummy load.

A plain AND ahead of the clock gate has a race
    Gating CLK with ENABLE & RST_N ahead of the old latch lets the latch close
    while its data input rises when ENABLE comes with CLK high, and an early
    short pulse can follow. The latch now opens on ``~CLK & run_n`` and is
    cleared asynchronously by run_n.

Latch inference depends on the front end
    Yosys's read_slang gave the gate latch a multiplexer-driven enable with the
    same race. The default Verilog front end infers a latch with asynchronous
    reset (dlrtp), so ``SYNTH_HDL_FRONTEND`` stays unset.

The area script broke the clock tree
    ABC's area script mapped the AND as nand2 and an inverter, the inverter
    was cloned, and the net gated_clock vanished (CTS-0056). The flow keeps
    the speed script.

OpenSTA left the clock gate without a check
    OpenSTA times an AND as a clock gate only with
    ``sta::set_gated_clk_checks_enabled 1``. The bench sets it and fails when
    the gating checks are missing.

OpenSTA crashed in power analysis
    It crashed in ``report_power`` after ``set_case_analysis`` on register
    outputs, and on a second power analysis in one session. The bench uses
    ``set_power_activity`` on those pins and one session a power state. It also
    gave the clock's activity to the net behind a gate whose output is
    constant, so the power-down estimate disables timing through the two gate
    cells.

Sequencer on transistors
------------------------

The supply current rang from step to step
    With the sequencer's cells in the wake bench, the trapezoidal rule rang
    after every clock edge, 262 uA peak to peak in the on state, more than the
    2% band. ``.option xmu=0.45`` damps it at the same speed. Gear integration
    also stopped it but stalled on picosecond steps (11 minutes against 72 s),
    and KLU did not finish in 10 minutes.

No count settled from READY on
    Half a period after READY the last falling edge of the gated clock draws
    about 0.36 mA for 0.2 ns, 4% of the on current, at every count. The
    least-count search reads the macro's current without the sequencer's
    (through the 0 V source VSEQ), while wake_ns keeps the whole supply current
    and reads about 190 ns where the bias alone settles by 181 ns.

The power-down window held one and a half periods
    With the clock running, an average over 100 to 130 ns misreads a clocked
    current by up to 1.5 times. The windows are now whole periods with the
    edges inside (85 to 125 ns and 905 to 985 ns). At the bench's 0.5 ns step
    the edges still leave the sequencer's share a few nA high (6.2 nA read
    against 1.2 nA with 20 ps steps at tt), which errs on the safe side.

A toggling gate latch cost 0.33 uA
    A first netlist, synthesised before the gate latch was cleared in
    power-down, drew 0.33 uA at tt from its latch and clock buffers. With the
    latch cleared and the tree on the gated clock alone, the sequencer leaks
    1.2 nA at tt and 11 nA at ff_hot, 4 nA of which is the NOR on CLK.

Short ENABLE pulses glitched the outputs
    On the routed cells an ENABLE low pulse shorter than the flops'
    clear-to-output delay clears the state but lets FAST_CHARGE and CLAMP_N
    glitch (0.3 to 0.4 ns at tt, 0.5 ns at ss_cold), and an even shorter one
    drops CLAMP_N without clearing anything, because the AND2 that drives
    run_n filters pulses that the AND3 of CLAMP_N passes. STA cannot time
    these pins, so the pin tables give a minimum pulse width of 1 ns.

CI ran 30 minutes
    With the sequencer's cells the wake bench took 4 to 5 minutes a corner,
    and the planted ESD fault, which reruns idd_off at every corner, ran its
    five wake runs two at a time, so the faults took 726 s and the whole CI
    run 1819 s. The count-5 run and the least-count search moved to their own
    bench, wake_count, which halves the wake bench (151 s at tt) that the
    fault reruns.

CI ran 33 minutes after the supply work
    The function bench took its whole run, wake included, at a 10 ps step,
    460 to 620 s a corner, and the compression bench ran 16 powers at 2 dB
    spacing (348 s). The function bench now runs at the wake bench's 0.5 ns
    largest step, and the 4 GHz tone's own truncation error sets the step in
    the tone window: 80 s a corner, with the gain 0.010 dB lower at tt (17.380
    against 17.390 dB) and 0.021 dB lower at ss_hot (16.357 against 16.378 dB).
    The compression bench steps by 4 dB to the first power past 1 dB of
    compression and halves that bracket down to 0.5 dB, eight runs at tt
    (168 s), and gives -18.11 dBm against -18.14 dBm from the 16 powers. Both
    pairs are ``signoff sim`` runs at one corner on the extracted blocks.

Low-gain step
-------------

We make the step by steering, not by shunting the load. In the low-gain mode
M2B, 66 of the cascode's 80 fingers, turns off and M3 (33 fingers, drain on
VDD) takes its share of M1's current, so M1, its bias and the input match stay
as they are and the signal at OUT falls to M2A's share of the current that D1
feeds. A resistor switched across L_PK would also have lowered the gain, but it
moves the output's DC level, loads the follower's input with a switch, and
changes K through the output network, while the steering only changes what
sits behind M1.

pfet_01v8_lvt refused L = 0.15
    The first pass switches were low-threshold pfets at the least length. The
    kit bins pfet_01v8_lvt from L = 0.35 only, so ngspice stopped with no
    model for the size. The switches are pfet_01v8 at L = 0.15 in wells on
    VCAS, where the 1.31 V gate drive leaves enough overdrive and the body is
    clear of the source.

The low-gain mode drew more current
    With a steering device 40 fingers wider than the 27 first chosen, D1 rose
    in the low-gain mode and M1 took 0.10 to 0.13 mA more, so idd_low failed.
    A narrower pair leaves D1 lower than in the high-gain mode, so M1's
    current falls a little. With M2A at 14 and M3 at 33 fingers the supply
    current is 0.06 to 0.10 mA lower in the low-gain mode. The narrower pair
    also makes less partition noise at OUT.

The step was 9.44 dB at ss_hot
    M2B's and M3's gates were held only through the pass pfets, whose on
    resistance left both gates moving with D1 at 4 GHz. M2B then carried
    signal in the low-gain mode and degenerated the cascode in the high-gain
    mode (1.33 dB less gain and 0.43 dB more noise figure at ss_hot). Each
    gate now has 2 pF of MIM to VSS, its RF ground in the way XCCAS is M2A's,
    and the step is 10.6 to 11.0 dB over the corners.

The low-gain noise figure was 10.3 dB
    In the low-gain mode the output noise is dominated by the partition of
    D1's current between M2A and M3 (47% at 4.8 GHz, ss_hot), then the
    follower's current sink (23%). The steering device 40 fingers wider
    made it 10.31 dB at ss_hot, and 27 fingers 9.63 dB. The 33 fingers that the
    compression point asks for give 9.67 dB.

The low-gain mode compressed at -10.06 dBm
    With M2A at 12 and M3 at 27 fingers, D1 saw only 39 fingers of cascode in
    the low-gain mode and swung 0.18 V peak at -10 dBm (schematic, tt), which
    pushed M1 towards triode at the bottom of the swing. Of the 0.96 dB of
    compression at -10 dBm, 0.35 dB arose at D1 and 0.5 dB between D1 and
    OUT. The extracted macro gave -10.06 dBm against the row's -10 dBm.
    Widening the pair lowers D1's impedance at the cost of partition noise,
    supply current and step. Of six splits tried on the schematic, M2A 14 and
    M3 33 gave the most compression margin for the least noise figure: the
    extracted macro now compresses at -9.65 dBm, with nf_low 9.67 dB at
    ss_hot and the least step 10.49 dB.

The gain switch bench took 21 minutes
    The first gain-switch bench woke the macro, ran the tone for 200 ns, and
    switched twice 400 ns apart, all at the function bench's tone step, 1276
    CPU seconds at tt, and it started last in the sign-off run, because
    signoff starts benches in the order of the rows that read them. Each
    direction now has its own bench. The bias controls are held at their on
    levels while the sequencer still drives STEP_ON and READY, so READY can
    come at the second clock edge (CHARGE_CYCLES of 0), and the tone starts
    10 ns before STEP_ON moves and runs 40 ns after it. A first try that
    ended 30 ns after STEP_ON was too soon: the low gain still drifted by
    0.24 dB between the two halves of the last 10 ns, more than the bench's
    0.2 dB test of a settled value. At 40 ns the halves differ by under
    0.01 dB, and the settling time is the same as with 70 ns (58.4 ns). The
    gain switch rows lead the project's rows.

The low-gain compression search stopped at -10 dBm
    The compression search started at -26 dBm and stepped up to -10 dBm,
    which the low-gain mode had not reached at 1 dB of compression. The
    low-gain search runs from -18 to +2 dBm.

CI ran 38 minutes with the low-gain step
    The first clean CI run with the step took 2274 s. The planted fault in
    the bias block reruns the model bench at five corners two at a time, and
    each model run took about 200 s, so the faults alone took 11 minutes.
    Each .noise analysis of the model bench's device deck took in the whole
    deck, and the deck also held the passive blocks, the ESD pair's 832
    extracted fingers among them, driven from each port. The blocks now have
    a deck of their own, and the model bench takes 65 s a corner with the
    same figures to the last printed digit. The low-gain mode's model runs
    as a bench of its own, model_low, which the fault does not rerun.

The compression points were not written
    The shared compression search first copied its points into a new plot
    with ``let gain_db = const.gain_db``. A ``let`` of a name that the const
    plot already holds writes into const, so the new plot got no gain vector
    and ``wrdata`` stopped with "Option 'singlescale' not possible". The new
    plot now takes both vectors straight from the search's run lists.

A short GAIN_LOW pulse left the clock gated off
    The sequencer's clock gate first opened on ``GAIN_LOW ^ gain_second``,
    the input against the second synchroniser flop. A pulse shorter than a
    clock period could be caught by the first flop and end before the next
    edge, which closed the gate with the two flops disagreeing, so the second
    flop never took the pulse and the first held it (366 failures in the
    testbench). The gate now opens on
    ``(GAIN_LOW ^ gain_first) | (gain_first ^ gain_second)``, so it stays open
    until the change has passed both flops.
