Sequencer
=========

The sequencer wakes the LNA for each receive burst. It passes ENABLE through a
two-flop synchroniser, turns the bias on and releases the input clamp, holds the
fast-charge switch closed for a programmable number of clock cycles and then
asserts READY. It also passes GAIN_LOW through a synchroniser of its own to
STEP_ON, which switches the amplifier's low-gain step. Between bursts, and
after READY while GAIN_LOW is still, its clock is gated off, so a 50 MHz clock
left running costs no dynamic current in power-down. The RTL is
``rtl/bacwin_seq.sv`` and is written for the sky130_fd_sc_hd cells.

Ports
-----

=================== ========= ====================================================
Port                Direction Function
=================== ========= ====================================================
CLK                 in        50 MHz clock
RST_N               in        Reset, active low, asynchronous
ENABLE              in        Burst enable, asynchronous to CLK
GAIN_LOW            in        Low-gain mode when high, asynchronous to CLK
CHARGE_CYCLES[3:0]  in        Fast-charge length in clock cycles (0 to 15), static
BIAS_ON             out       Bias generator on
FAST_CHARGE         out       Fast-charge switch closed
READY               out       End of the fast-charge count; what it marks is in the datasheet (Pins)
CLAMP_N             out       Input clamp released (low clamps the input)
STEP_ON             out       Low-gain step on (low is the high-gain mode)
=================== ========= ====================================================

CHARGE_CYCLES is tied off by the integrator. The default tie-off is 7; the
datasheet gives the least count that settles the bias at each corner.

Timing
------

We number the rising CLK edges after ENABLE rises (with RST_N high) 1, 2, 3 and
so on. The synchronised enable rises at edge 2, and at that edge BIAS_ON,
CLAMP_N and FAST_CHARGE rise together. FAST_CHARGE stays high for
CHARGE_CYCLES periods, so it falls and READY rises at edge 2 + CHARGE_CYCLES.
With the default of 7, READY rises at edge 9, which is 160 ns to 180 ns after
ENABLE, depending on where ENABLE falls in the clock period. With
CHARGE_CYCLES = 0, READY rises at edge 2 and FAST_CHARGE never rises.

While ENABLE & RST_N is low, every flop is cleared asynchronously and all four
outputs are low. CLAMP_N is the AND of ENABLE, RST_N and the synchronised
enable without a register after it, so the clamp closes as soon as ENABLE falls,
without waiting for a clock edge. Only the release of the clear is
synchronised. An ENABLE low pulse shorter than a clock period therefore
restarts the whole sequence: the clamp closes, and the bias, a full fast charge
and READY follow again from edge 1.

The counter is an up-counter that starts on the edge after the synchroniser
output rises. Only the second synchroniser flop reads the first one, so a
metastable first flop cannot disturb the counter. FAST_CHARGE is decoded from
flop outputs and ANDed with ENABLE & RST_N, which keeps it free of glitches when
the flops clear in an arbitrary order.

Gain step
---------

GAIN_LOW passes two flops of its own, gain_first and gain_second, on the gated
clock. They are cleared with every other flop while ENABLE & RST_N is low, and
STEP_ON is the AND of ENABLE, RST_N and gain_second. STEP_ON is therefore low
(the high-gain state) in power-down and in reset, and it falls as soon as
ENABLE or RST_N falls, as CLAMP_N and FAST_CHARGE do.

During a wake the two synchronisers run side by side. A burst that starts with
GAIN_LOW high raises STEP_ON at edge 2 together with BIAS_ON, so the amplifier
comes up in the low-gain mode and no step is taken after READY.

Once the macro is on, GAIN_LOW can change at any time. We number the rising CLK
edges after the change 1, 2 and so on, and STEP_ON follows at edge 2, 20 ns to
40 ns after the change plus the clock-to-output delay. The clock gate opens for
exactly those two edges and closes again. READY, BIAS_ON and CLAMP_N stay high
and FAST_CHARGE stays low throughout, because the enable synchroniser and the
counter hold their state on those edges. For example, with the default count
of 7, READY rises 160 ns to 180 ns after ENABLE. If GAIN_LOW then rises 300 ns
after ENABLE, STEP_ON rises 320 ns to 340 ns after ENABLE, and no other output
moves.

A GAIN_LOW pulse shorter than a period is either missed or, if gain_first
catches it, passed to STEP_ON as a pulse of one period. In power-down a GAIN_LOW
change reaches only the gate logic ahead of the cleared latch. The outputs, the
flops and the latch stay cleared, and a burst simply starts in the mode that
GAIN_LOW holds when ENABLE rises. CHARGE_CYCLES = 0 changes none of this.

Clock gate
----------

The internal clock is CLK ANDed with the output of a latch. The latch is open
while CLK is low and ENABLE & RST_N is high, and it is cleared asynchronously
while ENABLE & RST_N is low. While open it passes ENABLE & RST_N as long as the
sequence still needs clocks, that is until READY has risen, or while GAIN_LOW
or gain_first differs from gain_second. The clock therefore stops between
bursts and also once READY is high and GAIN_LOW is still. The next burst starts
it again because ENABLE low clears the flops and the latch, and a GAIN_LOW
change starts it for two edges.

The clear and the qualified latch gate are there for the power-down current.
The 50 MHz clock may keep running while the macro is powered down, and every
node that it toggles from VDD costs about 0.9 uA per 10 fF. With the latch
cleared and closed, CLK drives only one input of the NOR that opens the latch
and one input of the AND, and both outputs stay low. The flow builds its clock
tree on the AND's output only, so no buffer sits on CLK either.

ENABLE & RST_N enters the gate without synchronisation. When it rises with
CLK high, the latch stays closed and cleared, and the first internal clock
pulse comes whole with the next rising edge. When it rises with CLK low, the
latch opens at once and the AND passes the next rising edge. When it rises
close to a CLK edge, the shortened first clock pulse only reaches flops whose
data equals their cleared value, except the first flop of each synchroniser
(sync_first, and gain_first with GAIN_LOW high). That flop may go metastable,
which is what the second flop is there for. When it falls, the latch clears
and the flops are held in clear, so a shortened last pulse is ignored.

GAIN_LOW enters the gate without synchronisation as well. It can decide the
latch's data only when the synchronous terms are all low, that is after READY
with gain_first equal to gain_second. In that state every flop except gain_first
has data equal to its state, so a shortened pulse, or a latch that closes on a
changing input, cannot move any of them, and a metastable gain_first is absorbed
by gain_second. The gate waits for gain_first as well as GAIN_LOW to agree with
gain_second, so that the clock never stops outside that state. With a gate
that compared only GAIN_LOW with gain_second, a GAIN_LOW pulse caught by
gain_first alone would stop the clock with the two flops apart. The next change could then
clock gain_second with a shortened pulse while its data differed from its
state, and STEP_ON could go metastable. gain_first feeds the latch only after
the half period in which the latch is closed, which leaves it that long to
settle.

A plain AND of CLK with ENABLE & RST_N ahead of the old latch would have a
race: with CLK high, the latch closes at the moment its data input
rises, can capture a one and pass a short extra pulse, and READY then comes one
edge early. The qualified gate and the clear avoid it.

Implementation
--------------

``make seq-flow`` runs the RTL through the stock OpenROAD flow
(``$FLOW_HOME``) on sky130hd with ``flow/config.mk`` and
``flow/bacwin_seq.sdc``, into ``build/flow``. The flow repairs timing at a
slow and a fast Liberty corner, ss at -40 C and 1.60 V and ff at -40 C and
1.95 V, the nearest files outside the macro's 1.71 to 1.89 V. At 1.60 V the
cold corner is the slower one and at 1.95 V the cold corner gives the least
hold slack. The SDC sets the 50 MHz clock, a derate of 5% each way, false paths
from ENABLE and RST_N, which are asynchronous and made safe by the RTL as
above, and from CHARGE_CYCLES, which is static. GAIN_LOW is asynchronous too,
but its paths are not simply false. Its only load apart from the gate logic is
the data pin of gain_first, which a false path would leave unconstrained, so
its hold checks are dropped and its setup checks are replaced by a maximum
delay of one period (20 ns, clock latency ignored). The ports are not buffered
and the clock tree is built on the gated clock alone, with clkbuf_2.

``make seq-flow-bench`` is the bench seq_flow. It reads the routed design
(``6_final.odb`` with the flow's ``6_final.spef``) with OpenSTA, one Liberty
corner a session with the same SDC and derate, and prints the setup and hold
slack at each corner, the detailed router's violations, the die area and cell
count, and the power from OpenSTA's power analysis at 50 MHz. The AND of the
clock gate is timed as a clock gate (``sta::set_gated_clk_checks_enabled``), so
its enable has setup and hold checks against CLK, and the bench fails if those
checks are missing or if any path is unclocked or unconstrained.

Transistor-level simulation
---------------------------

The wake benches (``benches/wake.sp`` and ``benches/wake_count.sp``) run the
routed netlist on the kit's sky130_fd_sc_hd transistor netlists, powered from
the macro's VDD, with the 50 MHz clock running through power-down, so that
idd_on, idd_off, the wake and the READY counts include the real logic.
``make seq-gates`` converts ``6_final.v`` with ``benches/seq_netlist.py`` into
the subcircuit ``bacwin_seq_cells`` in ``build/seq/bacwin_seq_cells.spice``,
with the kit's definitions of the cells it uses. The ports are those of the
d_cosim model below, so either can drive the macro. A 0 V source in the
sequencer's supply, ``VSEQ``, reads its share of the supply current. With
ENABLE low and the clock running it draws 0.016 uA at ff_hot in the wake
bench, and at tt it reads -0.0002 uA, which is below what the bench resolves
at its 0.5 ns step. The function bench keeps the d_cosim model, because its
4 GHz transient is long already.

The macro has no STEP_ON pin yet. Until it has, the sequencer drives the bench
node ``step_on`` and nothing else, and GAIN_LOW comes from the fixture's
``VGAIN``, which holds it low unless a deck moves ``t_gain_first``.

A low pulse on ENABLE or RST_N must last at least 1 ns. On the routed cells a
pulse of 0.3 to 0.4 ns at tt clears the flops but lets FAST_CHARGE and CLAMP_N
glitch, because the gate that makes run_n filters a pulse that the output
gates pass. At ss_cold 0.5 ns still glitches and 0.7 ns is clean. An ENABLE
that rises less than about 0.5 ns before a CLK edge may miss that edge (tt),
which adds up to about 1 ns to the wake.

Simulation model
----------------

``make seq`` compiles the RTL with Verilator (through ``ngspice vlnggen``) into
``build/seq/bacwin_seq.so``. The subcircuit ``bacwin_seq`` in
``benches/bacwin_seq.spice`` wraps it in a d_cosim instance between bridges and
has the pins ``CLK RST_N ENABLE GAIN_LOW CC3 CC2 CC1 CC0 BIAS_ON FAST_CHARGE
READY CLAMP_N STEP_ON VDD VSS``, where CC3 is the most significant bit of
CHARGE_CYCLES.

d_cosim numbers the bits of each vector from the most significant one, so the
wrapper ``rtl/bacwin_seq_cosim.sv`` orders its vectors as follows.

===== ===== ===== ====== ======== === === === ===
Index 0     1     2      3        4   5   6   7
===== ===== ===== ====== ======== === === === ===
In    CLK   RST_N ENABLE GAIN_LOW CC3 CC2 CC1 CC0
Bit   7     6     5      4        3   2   1   0
===== ===== ===== ====== ======== === === === ===

===== ======= =========== ===== ======= =======
Index 0       1           2     3       4
===== ======= =========== ===== ======= =======
Out   BIAS_ON FAST_CHARGE READY CLAMP_N STEP_ON
Bit   4       3           2     1       0
===== ======= =========== ===== ======= =======

The bridges use the following figures.

==================== ==================================================
Bridge               Setting
==================== ==================================================
Inputs (adc_bridge)  0 below 0.45 vdd, 1 above 0.55 vdd, 50 ps delay
Logic (d_cosim)      300 ps from input to output
Outputs (dac_bridge) 0 to vdd, 100 ps rise and fall, 2 fF input load
==================== ==================================================

The model ignores unknown inputs, so the band between 0.45 vdd and 0.55 vdd
acts as hysteresis. The output high level is the deck parameter vdd, not the
VDD pin. Inputs and outputs are referred to VSS. From a CLK edge, or from
ENABLE falling, to an output crossing vdd/2 takes 0.43 ns at tt.

The library path is written ``$ROOT/build/seq/bacwin_seq.so``, which signoff
expands to the project root in each run folder. A plain ngspice run needs the
path edited. Note that d_cosim only prints a message when the library is
missing and ngspice carries on with every output low. Signoff reports that
message as an error. A deck can hold only one instance of the model, because two
instances of the same library crash ngspice.

Verification
------------

``make seq-test`` runs the testbench and the reset test and writes their logs
to ``build/seq/``. The testbench (``make seq-bench``, Verilator) compares the
outputs and the internal clock against an edge-count model at every clock edge
and after every input change. The model runs the GAIN_LOW synchroniser on the
ungated clock, so the gated clock must pulse on every edge at which that
synchroniser would change and on no other edge after READY. The testbench
covers every CHARGE_CYCLES value, ENABLE at six phases of CLK, RST_N low with
ENABLE high, ENABLE low pulses of 2 ns during the count and after READY, and
reset in the middle of the count. For GAIN_LOW it covers wakes with GAIN_LOW
high, changes after READY at six phases (STEP_ON must follow at edge 2 and the
gated clock must pulse exactly twice), pulses of 2 ns and 20 ns after READY,
changes at every edge of the wake, changes in power-down and in reset, and
ENABLE and RST_N falling in the low-gain mode, each with CHARGE_CYCLES of 0, 1,
5, 6, 7 and 15 where a count applies. While GAIN_LOW moves after READY it
fails on any change of BIAS_ON, FAST_CHARGE, READY, CLAMP_N, the counter or the
enable synchroniser, and in power-down on any change of an output, the gate
nodes or the GAIN_LOW flops. It ends with the lines ``failures = N`` and
``checks = M``. The reset test (``make seq-reset``, Icarus) holds RST_N low
with the other inputs unknown or low from time zero, GAIN_LOW included, and
prints ``unknown_outputs = N``.

Results
-------

The figures below come from five ``signoff sim`` runs on the RTL with GAIN_LOW
and STEP_ON: run seq (``seq_bench seq_reset seq_flow``), run wake_count
(``wake_count --corner tt``), run function (``function --corner tt``) and the
two wake runs (``wake --corner tt`` and ``--corner ff_hot``). The analog blocks
are the extracted layouts in every run. GAIN_LOW is held low in the wake,
wake_count and function benches.

=========================================== ================ ============ ===============================================
Figure                                      Value            Run          Source
=========================================== ================ ============ ===============================================
Testbench failures, checks                  0, 21069         seq          RTL (Verilator)
Unknown outputs in the reset test           0                seq          RTL (Icarus)
Setup slack, slow and fast corners          7.022, 9.120 ns  seq          routed layout with its SPEF (OpenSTA)
Hold slack, slow and fast corners           0.607, 0.113 ns  seq          routed layout with its SPEF (OpenSTA)
Routing violations                          0                seq          routed layout
Logic cells, die area                       42, 2500 um2     seq          routed layout
Power while waking, tt Liberty              7.841 uW         seq          routed layout with its SPEF (OpenSTA)
Power in power-down, tt and ff 100 C 1.95 V 0.0369, 0.699 uW seq          routed layout with its SPEF (OpenSTA)
ready_cycles_5                              7                wake_count   routed netlist on the kit's transistor cells
Sequencer current in power-down, ff_hot     0.016 uA         wake         routed netlist on the kit's transistor cells
Gain from EMF to the mixer load, tt         17.51 dB         function     d_cosim model
=========================================== ================ ============ ===============================================

Against the sequencer without GAIN_LOW, the routed design has four more cells
(38 before), the setup slack at the slow corner fell from 7.50 ns, and the
power while waking rose from 5.3 uW, in the flops and the clock tree, which now
clock nine flops instead of seven. With the planted fault ``tests/faults/seq_charge_off_by_one.patch``
applied, seq_bench reports 625 failures.

The run signal ENABLE & RST_N is computed in an ``always_comb`` block rather
than a continuous assignment. Because ``always_comb`` runs once at time zero,
the flops see a falling edge on their clear even when ENABLE is low from the
start, and a four-state simulator shows known outputs in reset.
