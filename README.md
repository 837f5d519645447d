# Bacwin

Bacwin is a 3.2 to 4.8 GHz low-noise amplifier macro for a duty-cycled
ultra-wideband receiver on SKY130 (sky130A). A cascode common-source stage with
inductive source degeneration amplifies the signal from the pad, a shunt-peaked
resistor load turns its current into voltage, and a source follower drives the
mixer. A current mirror sets the core current from a 100 uA reference, and a
small sequencer wakes the bias within 200 ns between bursts and clamps it at
once when ENABLE falls. Everything is at transistor level (nfet_01v8,
pfet_01v8, cap_mim_m3_1, res_high_po), and the sequencer is SystemVerilog. The
wake bench simulates the sequencer's routed netlist from the stock OpenROAD
flow on the kit's sky130_fd_sc_hd transistor netlists, and the function bench
runs it through Verilator d_cosim. The ESD pair, the core and the
follower are drawn (`layout/`), and the rows are judged on their extracted
netlists.

```
            Lg 2.86 nH            bacwin_core                    bacwin_follower
 RFIN --+--+--(L)---------- IN -||-+- M1/M2 -- OUT ----------------||-+- MF --- RFOUT -> mixer
        |  |                   Cdc |  cascode  R_L + Lpk to VDD    Cc  |  MS     100 fF || 2 kohm
        | (L) Lsh 2.33 nH    R_ISO  SRC--(L) Ls 0.40 nH -- VSS      R_B from VFG
        |  VSS                 |
   bacwin_esd (pad junctions)
 IBIAS ------ bacwin_bias -- VBIAS, VGATE, VCAS, VFG <-- BIAS_ON, FAST_CHARGE, CLAMP_N <-- bacwin_seq
                                                                 CLK, RST_N, ENABLE, CHARGE_CYCLES -> READY
```

The input is a second-order match. Lsh, a lumped inductor from the pad to VSS,
resonates the capacitance of the pad node near 4 GHz (the 80 fF bond pad and
383 fF of ESD junctions and their wiring at tt, as extracted), and the series
branch of Lg, the DC block, Cgs and Ls resonates with it. The inductors are
lumped models (Q = 10 at 4 GHz) outside the drawn blocks. The p-well junction of
the follower's MF, which the capacitance-only extraction does not give, is the
kit's junction model at the drawn area in the top level.

## Results

The figures below are from `signoff run signoff/bacwin.toml` in the CI run on
a clean clone, with the ESD pair, the core and the follower simulated from
their extracted layouts (capacitance only) and the bias block from its
schematic, and the sequencer's routed netlist on the kit's transistor cells in
the wake benches; signoff prints such rows as met "on the schematic" because
one block is still a schematic. Every row is met. The run ends SIGNOFF OPEN
only because one planted fault is not caught, which is listed in
`signoff/pending`. `doc/datasheet.rst` gives every figure at every corner.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Gain, EMF to mixer load, least in band | at least 10 dB | 16.14 dB | 14.41 dB, ss_hot | met |
| Gain, 30 mismatch samples at every corner | at least 10 dB | 15.88 dB (least) | 14.19 dB, ss_hot sample 25 | met |
| S11, greatest in band | at most -7 dB | -13.30 dB | -12.07 dB, ff_cold | met |
| Noise figure, greatest in band | at most 5.5 dB | 2.91 dB | 3.83 dB, ss_hot | met |
| Rollett K, least from 0.1 to 20 GHz | at least 1 | 28.3 | 19.5, ff_cold | met |
| Rollett delta, greatest from 0.1 to 20 GHz | at most 1 | 0.75 | 0.79, ss_hot | met |
| Supply current on | at most 16 mA (tt) | 9.25 mA | | met |
| Supply current in power-down, sequencer included | at most 2 uA | 0.0083 uA | 0.0205 uA, ff_hot | met |
| Enable to READY with the current settled | at most 200 ns | 189.96 ns | 190.10 ns, ss_hot | met |
| Whole circuit, 4 GHz gain after wake-up | at least 10 dB | 17.23 dB | 16.07 dB, ss_hot | met |
| Noise figure, stretch | at most 4.0 dB (tt) | 2.91 dB | | met |
| Input 1 dB compression, stretch | at least -20 dBm (tt) | -17.98 dBm | | met |
| Model against .noise at 4 GHz | within 0.5 dB | -0.12 dB | -0.16 dB, ss_hot | met, model and extracted |
| Sequencer testbench failures and checks | 0, at least 100 | 0 of 6439 | | met |
| Sequencer unknown outputs after reset | 0 | 0 | | met |
| Sequencer setup slack, slow and fast, routed | at least 0 ns | 7.50 and 9.21 ns | | met |
| Sequencer hold slack, slow and fast, routed | at least 0 ns | 0.60 and 0.11 ns | | met |
| Sequencer routing violations | 0 | 0 | | met |
| ESD pair alone, pad above VDD at 10 mA (own row) | at most 1.0 V | 0.887 V | 0.986 V, ss_cold | met, extracted |
| ESD pair alone, pad below VSS at 10 mA (own row) | at most 1.0 V | 0.894 V | 0.958 V, ss_cold | met, extracted |
| READY edges after ENABLE at CHARGE_CYCLES 7 and 5 (own rows) | 9 and 7 | 9 and 7 | | met |
| RFOUT DC shift from the stability port (own row) | at most 1 mV | 0 mV | | met |
| VBIAS before ENABLE, clamped (own row) | at most 10 mV | 1.1 nV | 38 nV, ff_hot | met |

The stretch rows (noise figure at most 4.0 dB and input 1 dB compression at
least -20 dBm, both at tt) are printed and gate nothing. The ESD rows drive the
pair alone through an estimated 1 ohm route from the bond pad, because Lsh
would carry the bench's current by itself. In an ESD event at the pad Lsh
carries most of the current: up to 0.63 A of a 2 kV human-body pulse in a
simulation of the schematic with the kit's models, which have no breakdown
(`make esd-event`, datasheet). The
planted ESD fault of the first circuit is no longer caught, because it changes
the pair's schematic while the rows simulate its layout; it is listed in
`signoff/pending`. The crossings are in `doc/crossings.rst`.

By corner, on the extracted blocks (the run above) and on the schematic of the
same circuit with no wire loads (`signoff sim ... --schematic`, run before the
sequencer moved onto transistors, so it has no wake column):

| Corner | Least gain, extracted / schematic | Worst S11 | Worst NF | Wake, extracted | Least CHARGE_CYCLES, extracted |
|---|---|---|---|---|---|
| tt | 16.14 / 17.01 dB | -13.30 / -8.76 dB | 2.91 / 3.14 dB | 189.96 ns | 4 |
| ss_hot | 14.41 / 15.76 dB | -13.25 / -9.00 dB | 3.83 / 3.78 dB | 190.10 ns | 4 |
| ss_cold | 16.25 / 17.35 dB | -14.06 / -9.22 dB | 2.35 / 2.44 dB | 190.00 ns | 6 |
| ff_cold | 17.46 / 17.06 dB | -12.07 / -8.39 dB | 2.18 / 2.41 dB | 189.90 ns | 3 |
| ff_hot | 15.92 / 15.91 dB | -12.10 / -8.18 dB | 3.41 / 3.73 dB | 189.89 ns | 3 |

The input network is tuned on the extracted blocks, so the schematic, which
lacks the wiring of the pad, the M1 gate and the DC block, is the one that is
off its match. The wake includes the sequencer's own supply current: the bias
settles by 181 ns at every corner, and the last falling edge of the gated
clock, half a period after READY, draws 4% of the on current for 0.2 ns. The
least CHARGE_CYCLES is the least count for which the macro's supply current,
without the sequencer's, stays within 2% from READY on, as the wake_count bench
prints it. The default of 7 leaves one cycle at ss_cold, where the extracted
blocks need 6.

The CI run on a clean clone of commit 728fb1a (`.ci/run`, empty HOME) took
1310 s (22 minutes) of wall time on 8 cores for `make test`, of which `signoff
run signoff/bacwin.toml` took 813 s for the rows and 317 s for the planted
faults, which rerun the wake, ac, model and sequencer benches. Its longest
single bench run is the function transient on the extracted blocks, 606 s at
ss_hot. The sequencer's flow takes about a minute, the chi sweep about a
minute, and each drawn block's own configuration a few seconds. An earlier
run, before the count-5 run and the least-count search left the wake bench,
took 1819 s (design notes).

## Noise match

Ls is chosen by the resonance factor chi = omega*Ls*omega*Cgs (Lerdworatawee
and Namgoong, "Wideband CMOS Low Noise Amplifier Design Based On Source
Degeneration Topology", Sections II.C and III). At fixed current density the
noise figure under power match then depends on chi alone. `sizing/chi_sweep.py`
steps Ls from 0.10 to 0.45 nH on the whole circuit with the drawn blocks as
extracted. At each Ls one run at tt gives the impedance into the core behind Lg
and the admittance of the pad node beside Lsh, and Lg and Lsh, with their
losses, are placed for the least worst in-band S11, which matches the real and
the imaginary part of the input across the band. The sweep then runs S11, gain
and noise figure at every corner with those inductors. `sizing/pick_chi.py`
takes the chi with the least F_match, the worst in-band noise figure at tt,
provided that S11 stays at -8 dB or less and the gain at 10.5 dB or more at
every corner. Otherwise it takes the nearest chi that holds both. Cgs in chi is
M1's gate-source capacitance at the tt operating point of the schematic,
overlap included (0.24 pF). The run `make chi` (table in `build/sizing/chi.txt`)
gave:

| chi at 4 GHz | Ls nH | Lg nH | Lsh nH | F_match at tt | NF, worst corner | S11, worst corner | Least gain |
|---|---|---|---|---|---|---|---|
| 0.0150 | 0.100 | 2.021 | 1.700 | 3.45 dB | 4.21 dB | -6.67 dB | 16.39 dB |
| 0.0225 | 0.150 | 2.257 | 2.071 | 3.04 dB | 3.75 dB | -7.67 dB | 16.01 dB |
| 0.0300 | 0.200 | 2.428 | 2.175 | 2.96 dB | 3.65 dB | -8.70 dB | 15.66 dB |
| 0.0375 | 0.250 | 2.540 | 2.215 | 2.93 dB | 3.62 dB | -9.67 dB | 15.34 dB |
| 0.0449 | 0.300 | 2.641 | 2.245 | 2.92 dB | 3.68 dB | -10.62 dB | 15.03 dB |
| 0.0524 | 0.350 | 2.748 | 2.286 | 2.91 dB | 3.75 dB | -11.40 dB | 14.72 dB |
| 0.0562 | 0.375 | 2.802 | 2.308 | 2.91 dB | 3.79 dB | -11.75 dB | 14.56 dB |
| **0.0599** | **0.400** | **2.856** | **2.331** | **2.91 dB** | **3.83 dB** | **-12.07 dB** | **14.41 dB** |
| 0.0637 | 0.425 | 2.911 | 2.355 | 2.94 dB | 3.87 dB | -12.36 dB | 14.27 dB |
| 0.0674 | 0.450 | 2.966 | 2.379 | 2.98 dB | 3.92 dB | -12.62 dB | 14.12 dB |

The table shows ten of the sweep's 15 points. The chosen chi (in bold) is the
F_match minimum itself, which holds S11 and gain at every corner, so no
fallback was needed. F_match is flat within 0.01 dB from chi = 0.052 to 0.060,
and the minimum is taken at its least value. Towards low chi the noise figure
rises again and S11 at the corners gets worse. On the schematic with estimated wire
loads, before the blocks were drawn, the same sweep put the minimum at
chi = 0.0375 (Ls 0.25 nH): the wiring that the drawn pair adds to the pad
node (132 fF) and the wiring on the M1 gate moved it.

## Noise model

`model/` computes the macro's noise figure, and Fmin, Rn, Yopt and F_match of
the amplifier behind Lg, by noisy two-port analysis in scikit-rf. Its bench,
`model` (`make model-bench`, run by signoff at every corner), takes M1's gm,
gd0, Cgs, Cgd and fT from an operating point of one finger biased where M1
sits in the whole circuit, and the channel noise of each device from its own
.noise at the same corner. The input network is as built: the 80 fF pad, the
ESD pair, Lsh, Lg and Ls with Q = 10, the DC block and R_ISO. M2 at the cascode
node, R_L with Lpk, the follower, the extracted wiring and the mixer load are
included too, and nothing is fitted to the answer. The kit's BSIM4 shows no
induced gate noise, so the model says so and takes the small gate noise that
M1's own .noise gives. The closed forms of Section II of the paper
(`model/paper.py`) check the noise parameters in the tests. The bench then
runs the whole circuit's .noise at 4 GHz and prints both.

| Corner | Model NF at 4 GHz | .noise NF at 4 GHz | Model less .noise |
|---|---|---|---|
| tt | 2.48 dB | 2.60 dB | -0.12 dB |
| ss_hot | 3.18 dB | 3.34 dB | -0.16 dB |
| ss_cold | 1.96 dB | 2.07 dB | -0.11 dB |
| ff_cold | 1.78 dB | 1.86 dB | -0.08 dB |
| ff_hot | 2.88 dB | 3.00 dB | -0.12 dB |

At tt the model's least worst in-band F_match is at chi = 0.0637 (Ls 0.425 nH,
2.814 dB), beside the chi of 0.0599 (Ls 0.400 nH) that the transistor sweep
chose, where the model gives 2.818 dB. At the other corners the model's curve
is flat enough that its minimum lies at an end of the swept range. The
planted fault `tests/faults/bias_switch_gate_inverted.patch` drives the
fast-charge switch across R_ISO from the inverted signal, so that it conducts
in normal operation. The operating point does not move, but the switch's
channel noise reaches the M1 gate, and model_nf fails.

## Sequencer

The sequencer (`rtl/bacwin_seq.sv`, `doc/sequencer.rst`) goes through the stock
OpenROAD flow on sky130hd (`make seq-flow`, `flow/`), with the flow's slow and
fast corners at ss -40 C 1.60 V and ff -40 C 1.95 V and a 5% derate. The bench
seq_flow reads the routed design with OpenSTA one corner at a time. The routed
sequencer has 38 logic cells on a 50 x 50 um die, setup slack of 7.50 and
9.21 ns and hold slack of 0.60 and 0.11 ns at the slow and fast corners, and no
routing violation. OpenSTA's power analysis gives 5.3 uW while it wakes the
macro and 0.03 uW in power-down (tt Liberty). In the wake benches its netlist
runs on the kit's transistor cells from the macro's VDD with the clock
running, and it adds 0.006 uA at tt and 0.016 uA at ff_hot to the power-down
current. The planted logic fault makes the count end one edge late, which the
self-checking testbench catches.

## Layout

`layout/draw.py` draws the three blocks with gdstk into `build/gds`
(`make layout`); the shapes come from `layout/sky130.py` (the kit's layers,
contact and via arrays, finger rows, tap rings, the MIM and res_high_po) and
one file a block. Each block has its own configuration of kind analog,
`signoff/bacwin_esd.toml`, `signoff/bacwin_core.toml` and
`signoff/bacwin_follower.toml`, which runs the kit's KLayout deck and Magic's
full rules, LVS against the block's schematic, the capacitance-only extraction
and one row on the block alone at tt and two extreme corners. `doc/layout.png`
shows them (`make plots`).

| Block | Size | Area | Wiring capacitance | Own row, worst corner |
|---|---|---|---|---|
| bacwin_esd | 72 x 34 um | 2474 um2 | 307 fF | pad 0.986 V above VDD at 10 mA, ss_cold (at most 1.0 V) |
| bacwin_core | 67 x 53 um | 3531 um2 | 413 fF | 17.44 dB from EMF to OUT at 4.8 GHz, ss_hot (at least 15.5 dB) |
| bacwin_follower | 84 x 32 um | 2672 um2 | 215 fF | -4.66 dB from the core's load to the mixer at 4.8 GHz, ff_hot (at least -5.0 dB) |

The core's configuration also holds the planted layout fault, a missing via3
on the DC block's top plate, which LVS catches.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF input at the pad, 50 ohm source, 0 V DC |
| RFOUT | out | To the mixer, 100 fF parallel 2 kohm, about 0.83 V DC |
| IBIAS | in | 100 uA reference into the pin, open in power-down |
| CLK | in | 50 MHz |
| RST_N | in | Reset, active low, asynchronous, pulses of at least 1 ns |
| ENABLE | in | Burst enable, asynchronous to CLK, high and low pulses of at least 1 ns |
| CHARGE_CYCLES[3:0] | in | Fast-charge length, static, 0 to 15, default tie-off 7; READY follows ENABLE by 2 + CHARGE_CYCLES clock edges |
| READY | out | Bias settled |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus
Verilog, Yosys, OpenROAD with OpenSTA and the stock OpenROAD flow under
`$FLOW_HOME`, KLayout, GNU make, Python 3 and SKY130A under `$PDK_ROOT`.
Sign-off is the machine's `signoff` command (`signoff help`), which the
project uses and does not contain. Only a run that ends SIGNOFF PASS is signed
off; signoff runs KLayout, Magic and netgen for the drawn blocks. numpy,
scipy, scikit-rf (with pandas), gdstk and matplotlib come from PyPI
(`requirements.txt`): the chi sweep uses numpy and scipy, the noise model
scikit-rf, the layout gdstk, and the plots matplotlib. No apt package is
needed.

Set-up, from the project root of a fresh clone:

```
make
make test
```

`make` first makes the project's Python environment in `build/venv` from
`requirements.txt` when it is missing. It then builds the sequencer model, draws and extracts the layouts, writes the
gm/ID tables, runs the chi sweep and runs every bench at tt. `make seq-flow`
runs the sequencer through the OpenROAD flow into `build/flow`, and `make
seq-gates` turns its netlist into the wake bench's transistor subcircuit.
`make crossings` runs the crossings and `make esd-event` the input network in a
human-body discharge, both outside CI. `make datasheet` writes the datasheet's
plots and tables in `doc/` from the last `signoff run`. `make test` is the full
check that CI runs (`.ci/run`): the sizing decks, the Python tests, the
sequencer's testbench and reset test, the flow, `signoff run` on every
configuration in `signoff/`, the datasheet's generator on that run, and then
the list in `signoff/pending`.
