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

# CHARGE_CYCLES is a static setting (tied off, 7 by default). A false path
# rather than case analysis keeps the compare logic timed for every setting.
set_input_delay 0.0 -clock clk [get_ports {CHARGE_CYCLES[*]}]
set_false_path -from [get_ports {CHARGE_CYCLES[*]}]

# Outputs
# The bias block takes the outputs without a clock. They must still settle
# within one period of the edge that launched them.
set_output_delay 0.0 -clock clk [all_outputs]
