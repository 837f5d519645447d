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
          Lg 3.76 nH             bacwin_core                    bacwin_follower
 RFIN --+--(L)------------ IN -||-+- M1/M2 -- OUT ----------------||-+- MF --- RFOUT -> mixer
        |                     Cdc |  cascode  R_L + Lpk to VDD    Cc  |  MS     100 fF || 2 kohm
   bacwin_esd              R_ISO  SRC--(L) Ls 0.35 nH -- VSS      R_B from VFG
   (pad junctions)           |
 IBIAS ------ bacwin_bias -- VBIAS, VGATE, VCAS, VFG <-- BIAS_ON, FAST_CHARGE, CLAMP_N <-- bacwin_seq
                                                                 CLK, RST_N, ENABLE, CHARGE_CYCLES -> READY
```

## Results

Every figure below is from the schematic (blocks with estimated wire loads, no
layout yet), from `signoff run signoff/bacwin.toml` in the CI run of the first
circuit's landing. The run ends SIGNOFF OPEN, and the items that it does not
meet are in `signoff/pending`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Gain, EMF to mixer load, least in band | at least 10 dB | 12.66 dB | 10.38 dB, ss_hot | met |
| Gain, 30 mismatch samples at tt | at least 10 dB | 12.55 dB (least) | | met |
| Gain, 30 mismatch samples at the other corners (own row) | at least 10 dB | | 9.95 dB, ss_hot sample 10 | missed, pending |
| S11, greatest in band | at most -7 dB | -7.03 dB | -6.63 dB, ff_hot | missed at ss_hot and ff_hot, pending |
| Noise figure, greatest in band | at most 5.5 dB | 3.17 dB | 4.28 dB, ss_hot | met |
| Rollett K, least from 0.1 to 20 GHz | at least 1 | 28.9 | 27.0, ss_cold | met |
| Rollett delta, greatest from 0.1 to 20 GHz | at most 1 | 0.69 | 0.71, ss_hot | met |
| Supply current on | at most 16 mA (tt) | 9.26 mA | | met |
| Supply current in power-down | at most 2 uA | 0.0002 uA | 0.0027 uA, ff_hot | met |
| Enable to READY with the current settled | at most 200 ns | 160.4 ns | 316.7 ns, ss_cold | missed at ss_hot and ss_cold, pending |
| Whole circuit, 4 GHz gain after wake-up | at least 10 dB | 14.74 dB | 13.10 dB, ss_hot | met |
| Noise figure, stretch | at most 4.0 dB (tt) | 3.17 dB | | met |
| Input 1 dB compression, stretch | at least -20 dBm (tt) | -17.6 dBm | | met |
| Model against .noise at 4 GHz | within 0.5 dB | | | not built, pending |
| Sequencer testbench failures and checks | 0, at least 100 | 0 of 5474 | | met |
| Sequencer unknown outputs after reset | 0 | 0 | | met |
| Sequencer flow slack and routing | at least 0 ns, 0 | | | not built, pending |
| Pad above VDD at 10 mA (own row) | at most 1.0 V | 0.946 V | 1.033 V, ss_cold | missed at ss_cold and ff_cold, pending |
| Pad below VSS at 10 mA (own row) | at most 1.0 V | 0.927 V | 0.984 V, ss_cold | met |
| READY edges after ENABLE at CHARGE_CYCLES 6 and 5 (own rows) | 8 and 7 | 8 and 7 | | met |
| RFOUT DC shift from the stability port (own row) | at most 1 mV | 0 mV | | met |
| VBIAS before ENABLE, clamped (own row) | at most 10 mV | under 1 nV | 5.4 nV, ff_hot | met |

The stretch rows (noise figure at most 4.0 dB and input 1 dB compression at
least -20 dBm, both at tt) are printed and gate nothing. The CI run (`make test`)
took 41 s of wall time on 8 cores, of which the spec check of `signoff run` took 15 s, and
its longest single bench run is the compression sweep at tt (about 11 s).

## Noise match

Ls is chosen by the resonance factor chi = omega*Ls*omega*Cgs (Lerdworatawee
and Namgoong, "Wideband CMOS Low Noise Amplifier Design Based On Source
Degeneration Topology", Sections II.C and III). `sizing/chi_sweep.sp` sweeps Ls
on the whole circuit at tt, with the pad and ESD capacitance in place and Lg
re-tuned at each point so that the input resonates at 4.1 GHz, and
`sizing/pick_chi.py` takes the chi with the least worst in-band noise figure
among the points whose S11 meets -7 dB over the band. Cgs in chi is M1's
gate-source capacitance at the operating point (0.24 pF). The run `make chi`
(table in `build/sizing/chi.txt`) chose:

| chi at 4 GHz | Ls | Lg | Worst NF | Worst S11 | Least gain |
|---|---|---|---|---|---|
| 0.0525 | 0.350 nH | 3.762 nH | 3.17 dB | -7.03 dB | 12.66 dB |

In this design the worst in-band noise figure falls steadily as chi falls
while S11 rises, so the chosen point is the first one that meets the S11 bound.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF input at the pad, 50 ohm source, 0 V DC |
| RFOUT | out | To the mixer, 100 fF parallel 2 kohm, about 0.83 V DC |
| IBIAS | in | 100 uA reference into the pin, open in power-down |
| CLK | in | 50 MHz |
| RST_N | in | Reset, active low, asynchronous |
| ENABLE | in | Burst enable, asynchronous to CLK |
| CHARGE_CYCLES[3:0] | in | Fast-charge length, static, 0 to 15, default tie-off 6; READY follows ENABLE by 2 + CHARGE_CYCLES clock edges |
| READY | out | Bias settled |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus
Verilog, GNU make, Python 3 and SKY130A under `$PDK_ROOT`. Sign-off is the
machine's `signoff` command (`signoff help`), which the project uses and does
not contain. Only a run that ends SIGNOFF PASS is signed off. numpy and
matplotlib come from PyPI (`requirements.txt`) and only the gm/ID plot uses
them. No apt package is needed.

Set-up, from the project root:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
make PYTHON=build/venv/bin/python
```

`make` builds the sequencer model, writes the gm/ID tables, runs the chi sweep
and runs every bench at tt. `make test` is the full check that CI runs
(`.ci/run`): the sizing decks, the Python tests, the sequencer's testbench and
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
| tests/ | Python tests, sequencer testbenches, cases and planted faults |
| doc/ | Design review, design notes, the sequencer and the gm/ID plot |

`doc/gmid.png` is generated by `make plots` (`sizing/plot_gmid.py` from the
tables of `sizing/gmid.sp`).
