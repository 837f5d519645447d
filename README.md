# Bacwin

Bacwin is a 3.2 to 4.8 GHz low-noise amplifier macro for a duty-cycled
ultra-wideband receiver on SKY130 (sky130A). A cascode common-source stage with
inductive source degeneration amplifies the signal from the pad, a shunt-peaked
resistor load turns its current into voltage, and a source follower drives the
mixer. A current mirror sets the core current from a 100 uA reference, and a
small sequencer wakes the bias within 200 ns between bursts and clamps it at
once when ENABLE falls. Everything is at transistor level (nfet_01v8,
pfet_01v8, cap_mim_m3_1, res_high_po), and the sequencer is SystemVerilog that
runs in ngspice through Verilator d_cosim.

```
            Lg 3.15 nH            bacwin_core                    bacwin_follower
 RFIN --+--+--(L)---------- IN -||-+- M1/M2 -- OUT ----------------||-+- MF --- RFOUT -> mixer
        |  |                   Cdc |  cascode  R_L + Lpk to VDD    Cc  |  MS     100 fF || 2 kohm
        | (L) Lsh 2.51 nH    R_ISO  SRC--(L) Ls 0.25 nH -- VSS      R_B from VFG
        |  VSS                 |
   bacwin_esd (pad junctions, C_SH)
 IBIAS ------ bacwin_bias -- VBIAS, VGATE, VCAS, VFG <-- BIAS_ON, FAST_CHARGE, CLAMP_N <-- bacwin_seq
                                                                 CLK, RST_N, ENABLE, CHARGE_CYCLES -> READY
```

The input is a second-order match. Lsh, a lumped inductor from the pad to VSS,
resonates the pad, the ESD pair and C_SH (307 fF with the 80 fF bond pad
beside it) near 4 GHz, and the series branch of Lg, the DC block, Cgs and Ls
resonates with it. The inductors are lumped models (Q = 10 at 4 GHz) outside
the drawn blocks.

## Results

Every figure below is from the schematic (blocks with estimated wire loads, no
layout yet), from `signoff run signoff/bacwin.toml` on the commit that closed
the corners. The run ends SIGNOFF OPEN, and the items that it does not meet are
in `signoff/pending`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Gain, EMF to mixer load, least in band | at least 10 dB | 16.17 dB | 13.78 dB, ss_hot | met |
| Gain, 30 mismatch samples at every corner | at least 10 dB | 15.94 dB (least) | 13.56 dB, ss_hot sample 7 | met |
| S11, greatest in band | at most -7 dB | -10.83 dB | -9.77 dB, ff_hot | met |
| Noise figure, greatest in band | at most 5.5 dB | 2.88 dB | 3.75 dB, ss_hot | met |
| Rollett K, least from 0.1 to 20 GHz | at least 1 | 39.5 | 26.3, ff_cold | met |
| Rollett delta, greatest from 0.1 to 20 GHz | at most 1 | 0.69 | 0.71, ss_hot | met |
| Supply current on | at most 16 mA (tt) | 9.39 mA | | met |
| Supply current in power-down | at most 2 uA | 0.0006 uA | 0.0033 uA, ff_hot | met |
| Enable to READY with the current settled | at most 200 ns | 180.41 ns | 180.45 ns, ss_hot | met |
| Whole circuit, 4 GHz gain after wake-up | at least 10 dB | 17.96 dB | 16.15 dB, ss_hot | met |
| Noise figure, stretch | at most 4.0 dB (tt) | 2.88 dB | | met |
| Input 1 dB compression, stretch | at least -20 dBm (tt) | -19.35 dBm | | met |
| Model against .noise at 4 GHz | within 0.5 dB | | | not built, pending |
| Sequencer testbench failures and checks | 0, at least 100 | 0 of 6439 | | met |
| Sequencer unknown outputs after reset | 0 | 0 | | met |
| Sequencer flow slack and routing | at least 0 ns, 0 | | | not built, pending |
| ESD pair alone, pad above VDD at 10 mA (own row) | at most 1.0 V | 0.891 V | 0.990 V, ss_cold | met |
| ESD pair alone, pad below VSS at 10 mA (own row) | at most 1.0 V | 0.908 V | 0.961 V, ss_cold | met |
| READY edges after ENABLE at CHARGE_CYCLES 7 and 5 (own rows) | 9 and 7 | 9 and 7 | | met |
| RFOUT DC shift from the stability port (own row) | at most 1 mV | 0 mV | | met |
| VBIAS before ENABLE, clamped (own row) | at most 10 mV | under 1 nV | 38 nV, ff_hot | met |

The stretch rows (noise figure at most 4.0 dB and input 1 dB compression at
least -20 dBm, both at tt) are printed and gate nothing. The compression point
has 0.65 dB in hand, because the gain at 4 GHz rose by 3.2 dB with the new
input network and load. The ESD rows drive the pair alone through an estimated
1 ohm route from the bond pad, because Lsh would carry the bench's current by
itself. In an ESD event at the pad Lsh carries most of the current: about
0.67 A of a 2 kV human-body pulse in a simulation with the kit's models, which
have no breakdown. The crossings are in `doc/crossings.rst`.

The least CHARGE_CYCLES for which the supply current stays within 2% from READY
on, as the wake bench prints it, is 4 at tt and ss_hot, 5 at ss_cold and 3 at
ff_cold and ff_hot. The default of 7 leaves two cycles at ss_cold, one of them
for the wiring that extraction adds to the M1 gate and VBIAS.

## Noise match

Ls is chosen by the resonance factor chi = omega*Ls*omega*Cgs (Lerdworatawee
and Namgoong, "Wideband CMOS Low Noise Amplifier Design Based On Source
Degeneration Topology", Sections II.C and III). At fixed current density the
noise figure under power match then depends on chi alone. `sizing/chi_sweep.py`
steps Ls from 0.10 to 0.45 nH on the whole circuit. At each Ls it retunes Lg and
Lsh together for the least worst in-band S11 at tt, which matches the real and
the imaginary part of the input across the band, and then runs S11, gain and
noise figure at every corner with the inductors' losses in place.
`sizing/pick_chi.py` takes the chi with the least F_match, the worst in-band
noise figure at tt, provided that S11 stays at -8 dB or less and the gain at
10.5 dB or more at every corner (1 dB and 0.5 dB are kept for extraction).
Otherwise it takes the nearest chi that holds both. Cgs in chi is M1's
gate-source capacitance at the operating point, overlap included (0.24 pF).
The run `make chi` (table in `build/sizing/chi.txt`) gave:

| chi at 4 GHz | Ls nH | Lg nH | Lsh nH | F_match at tt | NF, worst corner | S11, worst corner | Least gain |
|---|---|---|---|---|---|---|---|
| 0.0150 | 0.100 | 2.788 | 2.269 | 2.97 dB | 3.61 dB | -7.04 dB | 15.08 dB |
| 0.0225 | 0.150 | 2.917 | 2.357 | 2.93 dB | 3.56 dB | -8.00 dB | 14.62 dB |
| 0.0300 | 0.200 | 3.033 | 2.434 | 2.90 dB | 3.64 dB | -8.91 dB | 14.19 dB |
| 0.0338 | 0.225 | 3.090 | 2.473 | 2.88 dB | 3.69 dB | -9.35 dB | 13.98 dB |
| **0.0375** | **0.250** | **3.147** | **2.511** | **2.88 dB** | **3.75 dB** | **-9.77 dB** | **13.78 dB** |
| 0.0413 | 0.275 | 3.200 | 2.543 | 2.88 dB | 3.80 dB | -10.17 dB | 13.58 dB |
| 0.0450 | 0.300 | 3.254 | 2.576 | 2.92 dB | 3.86 dB | -10.49 dB | 13.38 dB |
| 0.0525 | 0.350 | 3.374 | 2.667 | 3.01 dB | 3.98 dB | -11.00 dB | 12.99 dB |
| 0.0674 | 0.450 | 3.598 | 2.815 | 3.21 dB | 4.24 dB | -11.67 dB | 12.26 dB |

The table shows a part of the sweep's 15 points. The chosen chi (in bold) is
the F_match minimum itself, which holds S11 and gain at every corner, so no
fallback was needed. F_match is flat within 0.01 dB from chi = 0.034 to
0.041. Below chi = 0.02 the network can no longer hold S11 at -8 dB over the
band.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF input at the pad, 50 ohm source, 0 V DC |
| RFOUT | out | To the mixer, 100 fF parallel 2 kohm, about 0.83 V DC |
| IBIAS | in | 100 uA reference into the pin, open in power-down |
| CLK | in | 50 MHz |
| RST_N | in | Reset, active low, asynchronous |
| ENABLE | in | Burst enable, asynchronous to CLK |
| CHARGE_CYCLES[3:0] | in | Fast-charge length, static, 0 to 15, default tie-off 7; READY follows ENABLE by 2 + CHARGE_CYCLES clock edges |
| READY | out | Bias settled |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus
Verilog, GNU make, Python 3 and SKY130A under `$PDK_ROOT`. Sign-off is the
machine's `signoff` command (`signoff help`), which the project uses and does
not contain. Only a run that ends SIGNOFF PASS is signed off. numpy, scipy
and matplotlib come from PyPI (`requirements.txt`): the chi sweep uses numpy
and scipy, and the gm/ID plot numpy and matplotlib. No apt package is needed.

Set-up, from the project root:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
make PYTHON=build/venv/bin/python
```

`make` builds the sequencer model, writes the gm/ID tables, runs the chi sweep
and runs every bench at tt. `make crossings` runs the crossings, outside CI.
`make test` is the full check that CI runs (`.ci/run`): the sizing decks, the Python tests, the sequencer's testbench and
reset test, `signoff run` on every configuration in `signoff/`, and then the
list in `signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | The four blocks (hand-written SPICE), the inductor model and the top level `bacwin.spice` |
| rtl/ | The sequencer and its d_cosim wrapper |
| benches/ | The fixture and the benches of every row |
| sizing/ | gm/ID deck and plot, chi sweep and its chooser |
| signoff/ | Configuration, the copy of the locked limits and the pending list |
| crossings/ | Configuration of the crossings, which CI does not run |
| tests/ | Python tests, sequencer testbenches, cases and planted faults |
| doc/ | Design review, design notes, the crossings, the sequencer and the gm/ID plot |

`doc/gmid.png` is generated by `make plots` (`sizing/plot_gmid.py` from the
tables of `sizing/gmid.sp`).
