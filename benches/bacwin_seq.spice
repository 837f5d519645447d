* bacwin_seq: sequencer logic, a d_cosim model of rtl/bacwin_seq.sv built by make seq

.subckt bacwin_seq CLK RST_N ENABLE GAIN_LOW CC3 CC2 CC1 CC0 BIAS_ON FAST_CHARGE READY CLAMP_N
+ STEP_ON VDD VSS

* Input buffers
Ainput [%vd(CLK VSS) %vd(RST_N VSS) %vd(ENABLE VSS) %vd(GAIN_LOW VSS) %vd(CC3 VSS) %vd(CC2 VSS)
+ %vd(CC1 VSS) %vd(CC0 VSS)] [clk_d rst_n_d enable_d gain_low_d cc3_d cc2_d cc1_d cc0_d] seq_input

* Logic
* d_cosim index 0 is the most significant bit, so the inputs are digital_in[7:0]
* from CLK down to CC0 and the outputs are digital_out[4:0] from BIAS_ON down to
* STEP_ON, as in rtl/bacwin_seq_cosim.sv.
Alogic [clk_d rst_n_d enable_d gain_low_d cc3_d cc2_d cc1_d cc0_d]
+ [bias_on_d fast_charge_d ready_d clamp_n_d step_on_d] seq_logic

* Output drivers
* The high level is the deck parameter vdd, so the VDD pin carries no current.
Aoutput [bias_on_d fast_charge_d ready_d clamp_n_d step_on_d]
+ [%vd(BIAS_ON VSS) %vd(FAST_CHARGE VSS) %vd(READY VSS) %vd(CLAMP_N VSS) %vd(STEP_ON VSS)] seq_output

* Inputs between 45% and 55% of vdd read as unknown, which the two-state
* model ignores, so the band acts as a small hysteresis.
.model seq_input adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=50p fall_delay=50p

* The delay stands for clock to output of a sky130_fd_sc_hd flop and its buffer.
.model seq_logic d_cosim simulation="$ROOT/build/seq/bacwin_seq.so" delay=300p

.model seq_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=2f t_rise=100p t_fall=100p

.ends
