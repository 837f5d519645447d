# bacwin_seq timing constraints

create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation, 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# Inputs
# ENABLE and RST_N are asynchronous to CLK. Through run_n they clear every flop
# and the gate latch, open that latch and reach FAST_CHARGE and CLAMP_N without a
# flop, and none of this can be timed against CLK. The RTL makes each path safe
# (sync_second absorbs a metastable sync_first, and the other flops see data
# equal to their cleared value), so every path from the two pins is false.
set_input_delay 0.0 -clock clk [get_ports {ENABLE RST_N}]
set_false_path -from [get_ports {ENABLE RST_N}]

# GAIN_LOW is asynchronous to CLK as well. It reaches the data of gain_first,
# which gain_second is there to absorb, and the data of the gate latch. It
# decides that data only once READY is high and the two GAIN_LOW flops agree,
# when every other flop has data equal to its state, so a late or shortened
# gated clock pulse cannot move them. Its hold checks are dropped, and its setup
# checks give way to a bound of one period, which keeps STEP_ON within three
# edges of a change. A false path alone would leave gain_first unconstrained,
# because GAIN_LOW is all that drives its data.
set_input_delay 0.0 -clock clk [get_ports GAIN_LOW]
set_false_path -hold -from [get_ports GAIN_LOW]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports GAIN_LOW]

# CHARGE_CYCLES is a static setting (tied off, 7 by default). A false path
# rather than case analysis keeps the compare logic timed for every setting.
set_input_delay 0.0 -clock clk [get_ports {CHARGE_CYCLES[*]}]
set_false_path -from [get_ports {CHARGE_CYCLES[*]}]

# Outputs
# The bias block takes the outputs without a clock. They must still settle
# within one period of the edge that launched them.
set_output_delay 0.0 -clock clk [all_outputs]
