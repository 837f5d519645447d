Sequencer
=========

The sequencer wakes the LNA for each receive burst. It passes ENABLE through a
two-flop synchroniser, turns the bias on and releases the input clamp, holds the
fast-charge switch closed for a programmable number of clock cycles and then
asserts READY. Between bursts its clock is gated off, so a 50 MHz clock left
running costs no dynamic current in power-down. The RTL is
``rtl/bacwin_seq.sv`` and is written for the sky130_fd_sc_hd cells.

Ports
-----

=================== ========= ====================================================
Port                Direction Function
=================== ========= ====================================================
CLK                 in        50 MHz clock
RST_N               in        Reset, active low, asynchronous
ENABLE              in        Burst enable, asynchronous to CLK
CHARGE_CYCLES[3:0]  in        Fast-charge length in clock cycles (0 to 15), static
BIAS_ON             out       Bias generator on
FAST_CHARGE         out       Fast-charge switch closed
READY               out       Amplifier settled, the receiver may use it
CLAMP_N             out       Input clamp released (low clamps the input)
=================== ========= ====================================================

CHARGE_CYCLES is tied off by the integrator. The default tie-off is 7, one
cycle more than the least count that settles the bias at ss_cold.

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

Clock gate
----------

The internal clock is CLK ANDed with the output of a latch that is transparent
while CLK is low. The latch passes ENABLE & RST_N as long as the sequence still
needs clocks, that is until READY has risen. The clock therefore stops between
bursts and also once READY is high. The next burst starts it again because
ENABLE low clears the flops and reopens the gate.

ENABLE & RST_N enters the gate without synchronisation. This is safe because,
when it rises close to a CLK edge, the shortened first clock pulse only reaches
flops whose data equals their cleared value, except the first synchroniser
flop. That flop may go metastable, which is what the second flop is there for.
When it falls, the flops are already held in clear, so any clock pulse is
ignored.

Simulation model
----------------

``make seq`` compiles the RTL with Verilator (through ``ngspice vlnggen``) into
``build/seq/bacwin_seq.so``. The subcircuit ``bacwin_seq`` in
``benches/bacwin_seq.spice`` wraps it in a d_cosim instance between bridges and
has the pins ``CLK RST_N ENABLE CC3 CC2 CC1 CC0 BIAS_ON FAST_CHARGE READY
CLAMP_N VDD VSS``, where CC3 is the most significant bit of CHARGE_CYCLES.

d_cosim numbers the bits of each vector from the most significant one, so the
wrapper ``rtl/bacwin_seq_cosim.sv`` orders its vectors as follows.

===== ======= ===== ====== === === === ===
Index 0       1     2      3   4   5   6
===== ======= ===== ====== === === === ===
In    CLK     RST_N ENABLE CC3 CC2 CC1 CC0
Bit   6       5     4      3   2   1   0
===== ======= ===== ====== === === === ===

===== ======= =========== ===== =======
Index 0       1           2     3
===== ======= =========== ===== =======
Out   BIAS_ON FAST_CHARGE READY CLAMP_N
Bit   3       2           1     0
===== ======= =========== ===== =======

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
and after every input change. It covers every CHARGE_CYCLES value, ENABLE at
six phases of CLK, RST_N low with ENABLE high, ENABLE low pulses of 2 ns during
the count and after READY, and reset in the middle of the count. It ends with
the lines ``failures = N`` and ``checks = M``. The reset test (``make
seq-reset``, Icarus) holds RST_N low with the other inputs unknown or low from
time zero and prints ``unknown_outputs = N``.

The run signal ENABLE & RST_N is computed in an ``always_comb`` block rather
than a continuous assignment. Because ``always_comb`` runs once at time zero,
the flops see a falling edge on their clear even when ENABLE is low from the
start, and a four-state simulator shows known outputs in reset.
