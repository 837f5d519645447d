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
schematic; signoff prints such rows as met "on the schematic" because one block
is still a schematic. The run ends SIGNOFF OPEN, and the items that it does not
meet are in `signoff/pending`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Gain, EMF to mixer load, least in band | at least 10 dB | 16.14 dB | 14.41 dB, ss_hot | met |
| Gain, 30 mismatch samples at every corner | at least 10 dB | 15.88 dB (least) | 14.19 dB, ss_hot sample 25 | met |
| S11, greatest in band | at most -7 dB | -13.30 dB | -12.07 dB, ff_cold | met |
| Noise figure, greatest in band | at most 5.5 dB | 2.91 dB | 3.83 dB, ss_hot | met |
| Rollett K, least from 0.1 to 20 GHz | at least 1 | 28.3 | 19.5, ff_cold | met |
| Rollett delta, greatest from 0.1 to 20 GHz | at most 1 | 0.75 | 0.79, ss_hot | met |
| Supply current on | at most 16 mA (tt) | 9.25 mA | | met |
| Supply current in power-down | at most 2 uA | 0.0020 uA | 0.0050 uA, ff_hot | met |
| Enable to READY with the current settled | at most 200 ns | 180.41 ns | 180.43 ns, ss_cold | met |
| Whole circuit, 4 GHz gain after wake-up | at least 10 dB | 17.23 dB | 16.07 dB, ss_hot | met |
| Noise figure, stretch | at most 4.0 dB (tt) | 2.91 dB | | met |
| Input 1 dB compression, stretch | at least -20 dBm (tt) | -17.98 dBm | | met |
| Model against .noise at 4 GHz | within 0.5 dB | | | not built, pending |
| Sequencer testbench failures and checks | 0, at least 100 | 0 of 6439 | | met |
| Sequencer unknown outputs after reset | 0 | 0 | | met |
| Sequencer flow slack and routing | at least 0 ns, 0 | | | not built, pending |
| ESD pair alone, pad above VDD at 10 mA (own row) | at most 1.0 V | 0.887 V | 0.986 V, ss_cold | met, extracted |
| ESD pair alone, pad below VSS at 10 mA (own row) | at most 1.0 V | 0.894 V | 0.958 V, ss_cold | met, extracted |
| READY edges after ENABLE at CHARGE_CYCLES 7 and 5 (own rows) | 9 and 7 | 9 and 7 | | met |
| RFOUT DC shift from the stability port (own row) | at most 1 mV | 0 mV | | met |
| VBIAS before ENABLE, clamped (own row) | at most 10 mV | under 1 nV | 38 nV, ff_hot | met |

The stretch rows (noise figure at most 4.0 dB and input 1 dB compression at
least -20 dBm, both at tt) are printed and gate nothing. The ESD rows drive the
pair alone through an estimated 1 ohm route from the bond pad, because Lsh
would carry the bench's current by itself. In an ESD event at the pad Lsh
carries most of the current: about 0.67 A of a 2 kV human-body pulse in a
simulation of the schematic with the kit's models, which have no breakdown. The
planted ESD fault of the first circuit is no longer caught, because it changes
the pair's schematic while the rows simulate its layout; it is listed in
`signoff/pending`. The crossings are in `doc/crossings.rst`.

By corner, on the extracted blocks (the run above) and on the schematic of the
same circuit with no wire loads (`signoff sim ... --schematic`):

| Corner | Least gain, extracted / schematic | Worst S11 | Worst NF | Wake | Least CHARGE_CYCLES |
|---|---|---|---|---|---|
| tt | 16.14 / 17.01 dB | -13.30 / -8.76 dB | 2.91 / 3.14 dB | 180.41 / 180.40 ns | 4 / 3 |
| ss_hot | 14.41 / 15.76 dB | -13.25 / -9.00 dB | 3.83 / 3.78 dB | 180.31 / 180.31 ns | 4 / 4 |
| ss_cold | 16.25 / 17.35 dB | -14.06 / -9.22 dB | 2.35 / 2.44 dB | 180.43 / 180.43 ns | 6 / 5 |
| ff_cold | 17.46 / 17.06 dB | -12.07 / -8.39 dB | 2.18 / 2.41 dB | 180.37 / 180.37 ns | 3 / 3 |
| ff_hot | 15.92 / 15.91 dB | -12.10 / -8.18 dB | 3.41 / 3.73 dB | 180.37 / 180.35 ns | 3 / 3 |

The input network is tuned on the extracted blocks, so the schematic, which
lacks the wiring of the pad, the M1 gate and the DC block, is the one that is
off its match. The least CHARGE_CYCLES is the least count for which the supply
current stays within 2% from READY on, as the wake bench prints it. The
default of 7 leaves one cycle at ss_cold, where the extracted blocks need 6.

The CI run on a clean clone (`.ci/run`) took 20 minutes of wall time on 8
cores for `make test` (1200 s), of which `signoff run signoff/bacwin.toml`
took about 18 minutes: 694 s for the rows and 397 s for the planted faults,
which rerun the wake and ac benches at every corner. Its longest single bench
run is the function transient on the extracted blocks, about 8 minutes at
ss_hot. The chi sweep takes about a minute, and each drawn block's own
configuration a few seconds.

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

Set-up, from the project root:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
make PYTHON=build/venv/bin/python
```

`make` builds the sequencer model, draws and extracts the layouts, writes the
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
