# Bacwin

Bacwin is a 3.2 to 4.8 GHz low-noise amplifier macro for a duty-cycled
ultra-wideband receiver on SKY130 (sky130A). A cascode common-source stage with
inductive source degeneration amplifies the signal from the pad, a shunt-peaked
resistor load turns its current into voltage, and a source follower drives the
mixer. A current mirror sets the core current from a 100 uA reference, and a
small sequencer wakes the bias within 200 ns between bursts and clamps it at
once when ENABLE falls. GAIN_LOW selects a low-gain mode, about 11 dB lower,
for strong signals: a second cascode device steers part of the cascode's
current to VDD, so the input match and the supply current stay. A block of
damped decoupling holds VDD down at RF, so that the macro is stable when VDD
comes in through a bond wire. Everything is
at transistor level (nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po), and the
sequencer is SystemVerilog. The wake bench simulates the sequencer's routed
netlist from the stock OpenROAD flow on the kit's sky130_fd_sc_hd transistor
netlists, and the function bench runs it through Verilator d_cosim. All five
analog blocks (the ESD pair, the core, the bias, the follower and the
decoupling) are drawn (`layout/`), and the rows are judged on their extracted
netlists. Every bench feeds VDD through 1 nH and 0.1 ohm and returns the
macro's VSS through 0.1 nH, as a package's bond wires would.

```
            Lg 2.82 nH            bacwin_core                    bacwin_follower
 RFIN --+--+--(L)---------- IN -||-+- M1/M2 -- OUT ----------------||-+- MF --- RFOUT -> mixer
        |  |                   Cdc |  cascode  R_L + Lpk to VDD    Cc  |  MS     100 fF || 2 kohm
        | (L) Lsh 2.50 nH    R_ISO  SRC--(L) Ls 0.450 nH -- VSS     R_B from VFG
        |  VSS                 |   M_REF (24 fingers) beside M1
   bacwin_esd (pad junctions)
 IBIAS -- bacwin_bias (pre-mirror x12) -- VBIAS, VGATE, VCAS, VFG <-- BIAS_ON, FAST_CHARGE, CLAMP_N <-- bacwin_seq
                                                          CLK, RST_N, ENABLE, CHARGE_CYCLES, GAIN_LOW -> READY, STEP_ON
 VDD --(1 nH, 0.1 ohm bond wire, outside)-- VDD pin -- bacwin_decap (45 pF behind 3.2 ohm) -- VSS pin --(0.1 nH, outside)-- ground
```

The input is a second-order match. Lsh, a lumped inductor from the pad to VSS,
resonates the capacitance of the pad node near 4 GHz (the 80 fF bond pad and
383 fF of ESD junctions and their wiring at tt, as extracted), and the series
branch of Lg, the DC block, Cgs and Ls resonates with it. The inductors are
lumped models (Q = 10 at 4 GHz) outside the drawn blocks. The p-well junction of
the follower's MF, which the capacitance-only extraction does not give, is the
kit's junction model at the drawn area in the top level. The mirror's
reference device (24 of M1's fingers) and its cascode replica (16 of M2's) sit
in the core beside M1 and M2, with the same fingers and at the same current
density, so that they match. A long-channel pre-mirror in the bias block feeds
the reference 12 times IBIAS: an nfet pair under cascodes on VCAS, so that
both drains sit at one voltage, and a pair of low-threshold pfets at L = 2,
whose VSG lies near the output's VSD. M1 carries 56.0 times IBIAS as stated,
the middle of 54.5 (ss_cold) to 57.4 (ff_hot) on the extracted blocks; the
geometry gives 60, and the drop of about 6 mV on Ls's series resistance under
M1's source takes about 6% off. Over 30 mismatch samples at each corner M1's
current stays within 0.931 to 1.064 of that ratio.

## Supply and ground

With VDD on an ideal source the macro met every row, but through 1 nH of bond
wire it oscillated (K below zero at every corner), because the ESD pfets'
junctions carry the ripple that the core's and the follower's RF current make
on VDD back to RFIN. `bacwin_decap` puts about 45 pF behind 3.2 ohm from VDD to
VSS: MOS capacitors (31 pF of nfet gate in inversion) with MIM plates (12 pF)
stacked above them in the same footprint. MOS capacitance gives about four
times the capacitance of MIM per area, and the MIMs above it cost no area. The
3.2 ohm damps the resonance of the bond wire with the decoupling near 0.78 GHz
(sqrt(L/C) is 4.7 ohm), and it is the supply impedance that the macro sees in
band. The kit's MOS models have gate tunnelling off, so ngspice shows no gate
leakage in the decoupling, and the power-down currents below leave it out.

The reference for IBIAS in every bench is a cascoded pfet mirror whose rail
follows VDD. The IBIAS pin sits at least 0.58 V under VDD (ss_cold), which
leaves room for a cascoded source; the datasheet gives the pin voltage by
corner.

The macro's VSS returns to the bench ground through 0.1 nH in every bench, with
the mixer load and the decoupling on the macro's VSS and the source, the pad,
port 1 and the IBIAS reference on the bench ground. The stability rows keep
port 2 on the bench ground, as a test board that takes RFOUT out to 50 ohm
would, which is the stricter of the two references: the output current then
returns through the ground bond that the input loop and the decoupling share
(design notes). Own rows hold K above 1 and delta below 1 with 0.3 nH of
ground and port 2 on the macro's VSS, as the on-die mixer sees RFOUT.
`make ground-sweep` steps the ground from 0.05 to 1 nH at every corner for
both references (`doc/ground_sweep.rst`, extracted blocks, commit 9a8ccf8,
before the low-gain step, in the high-gain mode, not rerun since).
The largest ground inductance with K above 1 is:

| Corner | Port 2 on the macro's VSS (receiver) | Port 2 on the bench ground (test board) |
|---|---|---|
| tt | above 1 nH | 0.178 nH |
| ss_hot | above 1 nH | 0.213 nH |
| ss_cold | above 1 nH | 0.160 nH |
| ff_cold | above 1 nH | 0.148 nH |
| ff_hot | above 1 nH | 0.214 nH |

In the receiver the macro is stable on any ground bond up to 1 nH. A test
board that takes RFOUT to a 50 ohm instrument on its own ground must keep the
macro's ground under 0.148 nH (ff_cold), with parallel bonds or a down-bond.

## Low-gain mode

The cascode M2 is one row of 80 fingers on two gates. In the high-gain mode
both halves are on VCAS. With GAIN_LOW high the sequencer raises STEP_ON, and
M2B, 66 of the fingers, turns off while M3, 33 fingers with its drain on VDD,
turns on and takes M2B's share of M1's current. M1 and its bias do not move,
so S11 stays under -11.2 dB in both modes, and the signal at OUT falls to M2A's
share of 14 fingers: a step of 10.49 to 11.22 dB over the band and the corners.
Each switched gate is an inverter whose pfet sits on VCAS, with 2 pF of MIM to
VSS as its RF ground. The mode costs the high-gain mode 0.18 dB of least gain
and 0.09 dB of noise figure at ss_hot against the macro without it (14.72
against 14.90 dB, 3.89 against 3.80 dB, both extracted). The low-gain mode compresses at -9.65 dBm at tt, 9 dB above the
high-gain mode, and its noise figure is at most 9.67 dB (ss_hot), mostly the
partition noise of D1's current between M2A and M3. GAIN_LOW may change while
the macro is on: READY stays high, and the gain is within 1 dB of its new
value 58.4 ns after GAIN_LOW's edge at the slowest clock phase, 40 ns of which
is the synchroniser. The design notes give the choice of steering over a
switched load and the sizes, and the design review its failing cases.

## Results

The figures below are from `signoff run signoff/bacwin.toml` in `make test` on
a fresh clone of commit 7db13ca with an empty HOME (`.ci/run`). All five
analog blocks are simulated from their extracted layouts (capacitance only),
with VDD through 1 nH and 0.1 ohm and the macro's ground through 0.1 nH, and
the sequencer's routed netlist runs on the kit's transistor cells in the wake
benches. signoff prints the rows that the specification judges on schematic
transistors (supply current, wake) as met "on the schematic". Every row is
met, every planted fault is caught, and every configuration in `signoff/` ends
SIGNOFF PASS. `doc/datasheet.rst` gives every figure at every corner.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Gain, EMF to mixer load, least in band | at least 10 dB | 16.66 dB | 14.72 dB, ss_hot | met |
| Gain, 30 mismatch samples at every corner | at least 10 dB | 16.51 dB (least) | 14.51 dB, ss_hot sample 29 | met |
| S11, greatest in band | at most -7 dB | -14.96 dB | -13.07 dB, ff_cold | met |
| Noise figure, greatest in band | at most 5.5 dB | 2.94 dB | 3.89 dB, ss_hot | met |
| Rollett K, least from 0.1 to 20 GHz, port 2 on the bench ground | at least 1 | 1.32 | 1.28, ss_hot | met |
| Rollett delta, greatest from 0.1 to 20 GHz, same ports | at most 1 | 0.64 | 0.67, ss_hot | met |
| Supply current on | at most 16 mA (tt) | 10.80 mA | | met |
| Supply current in power-down, sequencer included | at most 2 uA | 0.0152 uA | 0.151 uA, ff_hot | met |
| Enable to READY with the current settled | at most 200 ns | 190.22 ns | 190.25 ns, ss_cold | met |
| Whole circuit, 4 GHz gain after wake-up | at least 10 dB | 17.55 dB | 16.37 dB, ss_hot | met |
| Noise figure, stretch | at most 4.0 dB (tt) | 2.94 dB | | met |
| Input 1 dB compression, stretch | at least -20 dBm (tt) | -18.55 dBm | | met |
| Model against .noise at 4 GHz | within 0.5 dB | -0.10 dB | -0.13 dB, ss_hot | met, model and extracted |
| Sequencer testbench failures and checks | 0, at least 100 | 0 of 21069 | | met |
| Sequencer unknown outputs after reset | 0 | 0 | | met |
| Sequencer setup slack, slow and fast, routed | at least 0 ns | 7.02 and 9.12 ns | | met |
| Sequencer hold slack, slow and fast, routed | at least 0 ns | 0.61 and 0.11 ns | | met |
| Sequencer routing violations | 0 | 0 | | met |
| Rollett K and delta with 0.1 nH of ground (own rows, the stability bench) | at least 1, at most 1 | 1.32, 0.64 | 1.28, 0.67, ss_hot | met |
| Rollett K with 0.3 nH of ground, port 2 on VSS (own row) | at least 1 | 3.75 | 2.59, ss_cold | met |
| Rollett delta with 0.3 nH of ground, port 2 on VSS (own row) | at most 1 | 0.56 | 0.59, ss_hot | met |
| M1/IBIAS over the stated 56.0, 30 samples at every corner (own row) | 0.9 to 1.1 | 0.969 to 1.039 | 0.940, ss_cold; 1.061, ff_hot | met |
| Power-down current, controls clamped, no sequencer (own row) | at most 2 uA | 0.0025 uA | 0.128 uA, ff_hot | met |
| VDD less the IBIAS pin voltage (own row) | at least 0.5 V | 0.89 V | 0.58 V, ss_cold | met |
| Model's least F_match inside the swept chi (own row) | 1 | 1 | 1 at every corner | met |
| ESD pair alone, pad above VDD at 10 mA (own row) | at most 1.0 V | 0.888 V | 0.986 V, ss_cold | met |
| ESD pair alone, pad below VSS at 10 mA (own row) | at most 1.0 V | 0.894 V | 0.958 V, ss_cold | met |
| READY edges after ENABLE at CHARGE_CYCLES 7 and 5 (own rows) | 9 and 7 | 9 and 7 | | met |
| RFOUT DC shift from the stability port (own row) | at most 1 mV | 0 mV | | met |
| VBIAS before ENABLE, clamped (own row) | at most 10 mV | 0.21 mV | 0.41 mV, ff_cold | met |
| Low-gain step, least in band (own row) | at least 10 dB | 10.66 dB | 10.49 dB, ss_hot | met |
| Low-gain gain, least in band (own row) | at least 0 dB | 5.65 dB | 4.23 dB, ss_hot | met |
| Low-gain S11, greatest in band (own row) | at most -7 dB | -12.04 dB | -11.23 dB, ff_hot | met |
| Low-gain noise figure, greatest in band (own row) | at most 10 dB | 8.04 dB | 9.67 dB, ss_hot | met |
| Low-gain K and delta, port 2 on the bench ground (own rows) | at least 1, at most 1 | 1.30, 0.66 | 1.26, 0.69, ss_hot | met |
| Low-gain K and delta, 0.3 nH of ground, port 2 on VSS (own rows) | at least 1, at most 1 | 14.5, 0.60 | 11.1, ss_cold; 0.64, ss_hot | met |
| Low-gain input 1 dB compression at 4 GHz (own row) | at least -10 dBm (tt) | -9.65 dBm | | met |
| Low-gain less high-gain supply current (own row) | at most 0 mA (tt) | -0.077 mA | | met |
| GAIN_LOW's edge to gain within 1 dB, each direction, READY high (own rows) | at most 100 ns (tt) | 58.4 and 58.4 ns | | met |
| Least READY through each mode change (own rows) | at least 1.62 V (tt) | 1.80 and 1.80 V | | met |
| Whole circuit woken in the low-gain mode, 4 GHz gain (own row) | at least 0 dB (tt, ss_hot) | 6.57 dB | 5.56 dB, ss_hot | met |
| Low-gain model against .noise at 4 GHz (own row) | within 0.5 dB | -0.19 dB | -0.23 dB, ss_hot | met, model and extracted |

The stretch rows (noise figure at most 4.0 dB and input 1 dB compression at
least -20 dBm, both at tt) are printed and gate nothing. The ESD rows drive the
pair alone through an estimated 1 ohm route from the bond pad, because Lsh
would carry the bench's current by itself. In an ESD event at the pad Lsh
carries most of the current: up to 0.61 A of a 2 kV human-body pulse in a
simulation of the schematic with the kit's models, which have no breakdown
(`make esd-event`, datasheet). The planted faults, each aimed at the shortest
bench that shows it, are a slip in the top level (Ls takes Lg's value, caught
by S11 in the ac bench), the fast-charge switch across R_ISO driven from the
inverted signal (caught by the model row, because one circuit fault must move
a figure of the model), one ESD pfet's gate tied to VSS in the pair's
schematic and layout together (caught by the power-down operating point,
510 to 1026 uA), a missing via3 on the core's DC block (caught by LVS of the
core), the low-gain step's steer pair driven from STEP_ON instead of
STEP_ON_B in the core's schematic and layout together (caught by the core's
own bench, whose step at 4.8 GHz falls from 9.7 to 2.0 dB at tt) and an
off-by-one in the sequencer's count (caught by its testbench).
The crossings of the specification's ranges (`make crossings`,
`doc/crossings.rst`, commit 006210d, before the low-gain step) were all met;
they were not rerun with the step.

The power-down current at ff_hot rose from 0.017 to 0.14 uA with the
pre-mirror's low-threshold pfets, which leak with their gates at VDD. With the
low-gain step it is 0.0152 uA at tt and 0.151 uA at ff_hot after ENABLE falls,
against 0.0042 and 0.140 uA before, because the pass pfet on M2B's gate leaves
it at 0.335 V when VCAS is clamped (design review, T10). An nfet beside the
pfet would take it to VSS and is not built yet.

By corner, on the extracted blocks (the run above) and on the schematic of the
same circuit (`signoff sim signoff/bacwin.toml ac noise --schematic --samples
0` at commit 7db13ca, the commit of the run above), with the least
CHARGE_CYCLES from `make charge-count` at commit 9a8ccf8 (extracted, before the
low-gain step, not rerun since):

| Corner | Least gain, extracted / schematic | Worst S11 | Worst NF | Wake, extracted | Least CHARGE_CYCLES |
|---|---|---|---|---|---|
| tt | 16.66 / 16.40 dB | -14.96 / -9.03 dB | 2.94 / 3.15 dB | 190.22 ns | 3 |
| ss_hot | 14.72 / 15.97 dB | -14.61 / -9.04 dB | 3.89 / 3.83 dB | 190.23 ns | 4 |
| ss_cold | 16.83 / 17.13 dB | -15.08 / -9.16 dB | 2.38 / 2.47 dB | 190.25 ns | 4 |
| ff_cold | 16.84 / 16.48 dB | -13.07 / -8.76 dB | 2.19 / 2.39 dB | 190.20 ns | 3 |
| ff_hot | 15.72 / 15.43 dB | -14.00 / -8.62 dB | 3.43 / 3.71 dB | 190.18 ns | 4 |

The input network is tuned on the extracted blocks, so the schematic, which
lacks the wiring of the pad, the M1 gate and the DC block, is the one that is
off its match. READY rises about 180 ns after ENABLE. The wake ends about 10 ns
later, at the falling clock edge after READY, whose current reaches the ideal
source spread out by the bond wire and the decoupling, and the wake counts the
sequencer's own current. The least CHARGE_CYCLES is the least count for which
the macro's supply current, without the sequencer's, averaged over one clock
period, stays within 2% from READY on. The default of 7 leaves three cycles at
ss_hot, ss_cold and ff_hot. The pre-mirror's 1.2 mA charges VBIAS faster than
the 100 uA before it, so ss_cold now needs 4 cycles where it needed 5.

On a fresh clone of commit 7db13ca with an empty HOME and 8 cores, `.ci/run`
took 1584 s. The first 155 s built the environment, the sequencer model, the
layouts and extractions and the flow, and ran the Python tests and the
sequencer's testbenches. `signoff run signoff/bacwin.toml` then took 1206 s
for the rows and 177 s for the planted faults, with the chi sweep beside it at
the lowest priority, and the five block configurations and the datasheet's
generator took the last 46 s. signoff starts the benches in the order of the
rows that read them, the specification's rows first, so the project's rows
begin with the longest single runs (the two gain switch benches). The typical
benches of `make` were not timed again after the low-gain step.

## Noise match

Ls is chosen by the resonance factor chi = omega*Ls*omega*Cgs (Lerdworatawee
and Namgoong, "Wideband CMOS Low Noise Amplifier Design Based On Source
Degeneration Topology", Sections II.C and III). At fixed current density the
noise figure under power match then depends on chi alone. `sizing/chi_sweep.py`
steps Ls from 0.025 to 0.7 nH on the whole circuit with the drawn blocks as
extracted and VDD through the bond wire. At each Ls a run at tt gives the
impedance into the core behind Lg and the admittance of the pad node beside
Lsh, and Lg and Lsh, with their losses, are placed for the least worst in-band
S11. With VDD on a bond wire the pad's current through the ESD pfets depends on
the core's, so the split holds only at the run's own inductors, and the run is
repeated at the placed inductors, at most four times, until they move by 5 pH
or less. The sweep then runs S11, gain and noise figure at every corner with
those inductors. `sizing/pick_chi.py` takes the chi with the least F_match, the
worst in-band noise figure at tt, provided that S11 stays at -8 dB or less and
the gain at 10.5 dB or more at every corner, and otherwise the nearest chi that
holds both. It fails when the least noise figure of any corner lies at an end
of the sweep. Cgs in chi is M1's gate-source capacitance at the tt operating
point of the schematic, overlap included (0.24 pF). The run `make chi` in the
`make` above (table in `build/sizing/chi.txt`) gave:

| chi at 4 GHz | Ls nH | Lg nH | Lsh nH | F_match at tt | NF, worst corner | S11, worst corner | Least gain |
|---|---|---|---|---|---|---|---|
| 0.0037 | 0.025 | 1.761 | 1.762 | 3.54 dB | 4.33 dB | -6.20 dB | 16.62 dB |
| 0.0150 | 0.100 | 1.914 | 1.907 | 3.32 dB | 4.07 dB | -7.71 dB | 16.64 dB |
| 0.0300 | 0.200 | 2.206 | 2.096 | 3.10 dB | 3.80 dB | -9.31 dB | 16.57 dB |
| 0.0450 | 0.300 | 2.472 | 2.263 | 2.97 dB | 3.65 dB | -10.63 dB | 16.02 dB |
| 0.0563 | 0.375 | 2.653 | 2.385 | 2.92 dB | 3.68 dB | -11.43 dB | 15.45 dB |
| 0.0638 | 0.425 | 2.768 | 2.464 | 2.90 dB | 3.76 dB | -11.84 dB | 15.08 dB |
| **0.0676** | **0.450** | **2.823** | **2.502** | **2.89 dB** | **3.80 dB** | **-12.02 dB** | **14.90 dB** |
| 0.0713 | 0.475 | 2.878 | 2.539 | 2.92 dB | 3.85 dB | -12.17 dB | 14.73 dB |
| 0.0751 | 0.500 | 2.931 | 2.574 | 2.96 dB | 3.89 dB | -12.31 dB | 14.56 dB |
| 0.1051 | 0.700 | 3.348 | 2.799 | 3.29 dB | 4.29 dB | -12.69 dB | 13.30 dB |

The table shows ten of the sweep's 15 points. The chosen chi (in bold) is the
F_match minimum itself, which holds S11 and gain at every corner, so no
fallback was needed. F_match is flat within 0.03 dB from chi = 0.056 to 0.071.
The least worst in-band noise figure of each corner lies inside the sweep: at
chi 0.0676 at tt, 0.053 at ss_hot, 0.060 at ss_cold and 0.075 at ff_cold and
ff_hot. S11 bounds the choice only at the low end, where it rises above -8 dB
below chi 0.0225 and above -7 dB at 0.0037. At the three lowest points the
placement still moved after four runs (the sweep says so), which does not
reach the chosen point. chi counts Ls alone: the ground bond carries only the
input current, because M1's drain current returns through the decoupling on
the die, so it adds series inductance that Lg and Lsh absorb (design notes).
Before the package ground and the larger mirror reference the sweep chose chi
0.0637 (Ls 0.425 nH); before the supply network, chi 0.0599 (Ls 0.400 nH); on
the schematic with estimated wire loads, before the blocks were drawn, chi
0.0375 (Ls 0.25 nH).

## Noise model

`model/` computes the macro's noise figure, and Fmin, Rn, Yopt and F_match of
the amplifier behind Lg, by noisy two-port analysis in scikit-rf. Its bench,
`model` (`make model-bench`, run by signoff at every corner), takes M1's gm,
gd0, Cgs, Cgd and fT from an operating point of one finger biased where M1
sits in the whole circuit, and the channel noise of each device from its own
.noise at the same corner. The input network is as built: the 80 fF pad, the
ESD pair, Lsh, Lg and Ls with Q = 10, the DC block and R_ISO. M2 at the cascode
node, R_L with Lpk, the follower, the extracted wiring, the mixer load, the
supply network with the decoupling and the 0.1 nH ground bond, with VSS as a
node of its own, are included too, and nothing is fitted to the answer. scikit-rf
carries noise on two-ports only, so a block with more than two terminals off
ground (R_L, R_ISO and the ESD pair, whose body terminals sit on VSS) enters
as two-terminal branches between each pair of terminals and to ground, which
is exact for a reciprocal block. The kit's BSIM4 shows no induced gate noise, so the model says so
and takes the small gate noise that M1's own .noise gives. The closed forms of
Section II of the paper (`model/paper.py`) check the noise parameters in the
tests. The bench then runs the whole circuit's .noise at 4 GHz and prints
both. From the run above:

| Corner | Model NF at 4 GHz | .noise NF at 4 GHz | Model less .noise |
|---|---|---|---|
| tt | 2.47 dB | 2.57 dB | -0.10 dB |
| ss_hot | 3.17 dB | 3.30 dB | -0.12 dB |
| ss_cold | 1.96 dB | 2.04 dB | -0.08 dB |
| ff_cold | 1.78 dB | 1.85 dB | -0.07 dB |
| ff_hot | 2.89 dB | 2.99 dB | -0.10 dB |

The model sweeps chi over the same Ls as the transistor sweep, placing Lg and
Lsh on the admittance that the rest of its circuit shows at the pad, the gate
side of Lg and VSS, at each corner. Its least worst in-band F_match lies inside
the sweep at every corner: at chi 0.0713 (Ls 0.475 nH) at tt, beside the
transistor sweep's 0.0676, at 0.045 (0.3 nH) at ss_hot, 0.059 (0.375 nH) at
ss_cold, 0.075 (0.5 nH) at ff_cold and 0.087 (0.6 nH) at ff_hot. The
planted fault `tests/faults/bias_switch_gate_inverted.patch` drives the
fast-charge switch across R_ISO from the inverted signal, in the bias block's
schematic and layout together, so that it conducts in normal operation. The
operating point does not move, but the switch's channel noise reaches the M1
gate, and model_nf fails (-2.35 dB at ff_hot).

## Sequencer

The sequencer (`rtl/bacwin_seq.sv`, `doc/sequencer.rst`) goes through the stock
OpenROAD flow on sky130hd (`make seq-flow`, `flow/`), with the flow's slow and
fast corners at ss -40 C 1.60 V and ff -40 C 1.95 V and a 5% derate. The bench
seq_flow reads the routed design with OpenSTA one corner at a time. The routed
sequencer has 42 logic cells on a 50 x 50 um die, setup slack of 7.02 and
9.12 ns and hold slack of 0.61 and 0.11 ns at the slow and fast corners, and no
routing violation. OpenSTA's power analysis gives 7.8 uW while it wakes the
macro and 0.04 uW in power-down (tt Liberty). GAIN_LOW passes two flops of its
own to STEP_ON, and after READY the clock is gated off until GAIN_LOW or
ENABLE changes (`doc/sequencer.rst`). The self-checking testbench makes 21069
checks with no failure, GAIN_LOW's synchronisation, a change while on, a
change in power-down and reset among them, and the reset test finds no
unknown output. In the wake benches its netlist
runs on the kit's transistor cells from the macro's VDD with the clock
running, and it adds 0.006 uA at tt and 0.016 uA at ff_hot to the power-down
current. The planted logic fault makes the count end one edge late, which the
self-checking testbench catches.

## Layout

`layout/draw.py` draws the five blocks with gdstk into `build/gds`
(`make layout`); the shapes come from `layout/sky130.py` (the kit's layers,
contact and via arrays, finger rows, tap rings, the MIM and res_high_po) and
one file a block. Each block has its own configuration of kind analog
(`signoff/bacwin_esd.toml`, `bacwin_core.toml`, `bacwin_bias.toml`,
`bacwin_follower.toml` and `bacwin_decap.toml`), which runs the kit's KLayout
deck and Magic's full rules, LVS against the block's schematic, the
capacitance-only extraction and one row on the block alone at tt and two
extreme corners. `doc/layout.png` shows them (`make plots`). In the core,
M_REF and its cascode replica take M1's and M2's 2.5 um fingers, length and
orientation, each in a row of 16 dummy fingers on either side, because the
kit's model carries the stress of the length of diffusion. In the bias block
the fast-charge switch sits between its split dummies, mirrored about it. The
pre-mirror's nfet pair shares one diffusion with end dummies, its fingers
interleaved for a common centroid, and its low-threshold pfets lie in one row
of 26 fingers with MPI's two at the centre of MPO's 24. The pre-mirror makes
the bias block six times larger than before (3320 against 528 um2), mostly in
MPO's 384 um of pfet at L = 2.

| Block | Size | Area | Wiring capacitance | Own row, worst corner |
|---|---|---|---|---|
| bacwin_esd | 72 x 34 um | 2474 um2 | 307 fF | pad 0.986 V above VDD at 10 mA, ss_cold (at most 1.0 V) |
| bacwin_core | 134 x 53 um | 7056 um2 | 747 fF | 17.61 dB from EMF to OUT at 4.8 GHz, ss_hot (at least 15.5 dB); step 9.55 dB at 4.8 GHz, ff_cold (at least 8 dB) |
| bacwin_bias | 74 x 45 um | 3320 um2 | 439 fF | IBIAS 0.580 V under VDD, ss_cold (at least 0.5 V); VBIAS 0.80 to 0.91 V (0.7 to 1.0 V); pre-mirror 11.87 to 12.12 (11.5 to 12.5) |
| bacwin_follower | 84 x 32 um | 2672 um2 | 215 fF | -4.70 dB from the core's load to the mixer at 4.8 GHz, ff_hot (at least -5.0 dB) |
| bacwin_decap | 105 x 65 um | 6857 um2 | 1430 fF | VDD pin impedance peak 9.32 ohm, ff_cold (at most 10 ohm); series resistance 3.64 ohm, ss_hot (at most 4.2 ohm) |

The wiring capacitance is the sum of the extracted capacitors. The core's
configuration also holds the planted layout fault, a missing via3 on the DC
block's top plate, which LVS catches, and the steer pair driven from the wrong
phase of STEP_ON, which its step row catches. The low-gain step widened the
core from 96 to 134 um: M3's two rows sit beside M2 on the D1 bus, and the
switches and their two 31.6 um MIM caps lie right of the tap ring. The own rows are from the block
configurations in the `make test` run above.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | RF input at the pad, 50 ohm source, 0 V DC |
| RFOUT | out | To the mixer, 100 fF parallel 2 kohm, about 0.83 V DC |
| IBIAS | in | 100 uA reference into the pin, open in power-down; the pin sits 0.58 V or more under VDD |
| CLK | in | 50 MHz |
| RST_N | in | Reset, active low, asynchronous, pulses of at least 1 ns |
| ENABLE | in | Burst enable, asynchronous to CLK, high and low pulses of at least 1 ns |
| CHARGE_CYCLES[3:0] | in | Fast-charge length, static, 0 to 15, default tie-off 7; READY follows ENABLE by 2 + CHARGE_CYCLES clock edges |
| GAIN_LOW | in | High for the low-gain mode, about 11 dB less gain; asynchronous to CLK, may change while on, READY stays high |
| READY | out | End of the fast-charge count; what it marks is in the datasheet (Pins) |
| VDD, VSS | supply | 1.71 to 1.89 V, VDD through a bond wire of 1 nH and 0.1 ohm and VSS through 0.1 nH in every bench |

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
gm/ID tables, runs the chi sweep and runs every bench at tt, side by side
with one ngspice thread a run (`JOBS`, the machine's cores by default). `make seq-flow`
runs the sequencer through the OpenROAD flow into `build/flow`, and `make
seq-gates` turns its netlist into the wake bench's transistor subcircuit.
`make crossings` runs the crossings, `make esd-event` the input network in a
human-body discharge, `make ground-sweep` the stability against the ground
bond and `make charge-count` the least CHARGE_CYCLES by corner, all outside
CI; the last two write their tables into `doc/`. `make datasheet` writes the datasheet's
plots and tables in `doc/` from the last `signoff run`. `make test` is the full
check that CI runs (`.ci/run`): the gm/ID tables, the Python tests, the
sequencer's testbench and reset test, the flow, `signoff run` on every
configuration in `signoff/` with the chi sweep beside it at the lowest
priority, the datasheet's generator on that run, and then the list in
`signoff/pending`.
