# Timing or power of the routed bacwin_seq in OpenSTA, one Liberty corner a session
# Environment: SEQ_RESULTS (the flow's results), SEQ_SDC, SEQ_LIB, SEQ_CORNER,
# SEQ_MODE (timing, power_active or power_down).

proc fail { message } {
  puts stderr "seq_sta: $message"
  exit 1
}

foreach name {SEQ_RESULTS SEQ_SDC SEQ_LIB SEQ_CORNER SEQ_MODE} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    fail "$name is not set"
  }
}
set results $::env(SEQ_RESULTS)
set corner $::env(SEQ_CORNER)
foreach file [list $::env(SEQ_LIB) $::env(SEQ_SDC) $results/6_final.v $results/6_final.spef] {
  if { ![file readable $file] } {
    fail "missing $file"
  }
}

# routed design with its extracted parasitics
if { [catch {
  read_liberty $::env(SEQ_LIB)
  read_verilog $results/6_final.v
  link_design bacwin_seq
  read_sdc $::env(SEQ_SDC)
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef
} message] } {
  fail "cannot load the routed design: $message"
}

# Power figures at the typical corner carry no corner in their name.
proc suffix { corner } {
  return [expr {$corner == "typical" ? "" : "_$corner"}]
}

proc ns { value } {
  return [format "%.3f" $value]
}

if { $::env(SEQ_MODE) == "timing" } {
  # The AND of the clock gate gets its setup and hold checks only with this on.
  sta::set_gated_clk_checks_enabled 1

  set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
  if { [llength $problems] > 0 } {
    check_setup -verbose
    fail "check_setup finds unclocked, unconstrained or looped paths at $corner"
  }

  set gate_checks 0
  foreach path_end [find_timing_paths -path_delay min_max -group_path_count 100 -endpoint_path_count 1] {
    if { [$path_end is_gated_clock] } {
      incr gate_checks
    }
  }
  if { $gate_checks < 2 } {
    fail "the clock gate has no setup and hold check at $corner"
  }

  puts "setup_slack_${corner}_ns = [ns [worst_slack -max]]"
  puts "hold_slack_${corner}_ns = [ns [worst_slack -min]]"
} elseif { $::env(SEQ_MODE) == "power_active" } {
  # The clock runs through the gate, as it does from ENABLE to READY.
  set_power_activity -input -activity 0
  set_case_analysis 1 [get_ports {ENABLE RST_N}]
  set power [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts "seq_power_active[suffix $corner]_uw = [format %.3f [expr {$power * 1e6}]]"
} elseif { $::env(SEQ_MODE) == "power_down" } {
  # run_n holds every flop and the latch cleared, which case analysis does not
  # follow through a sequential cell, so their outputs are made static. OpenSTA
  # also gives the nets behind both clock gates the clock's activity although
  # their outputs are constant, so the gates are cut. CLK still toggles their
  # inputs. A second power analysis in one session crashes OpenSTA, hence a
  # session for each state.
  set_power_activity -input -activity 0
  set_case_analysis 0 [get_ports ENABLE]
  set_case_analysis 1 [get_ports RST_N]
  set registers [get_pins -of_objects [all_registers] -filter "direction == output"]
  set_power_activity -pins $registers -activity 0 -duty 0
  set gates [get_cells -of_objects [get_pins -of_objects [get_nets {latch_open gated_clock}] \
      -filter "direction == output"]]
  if { [llength $gates] != 2 } {
    fail "cannot find the two gates of the clock gate"
  }
  set_disable_timing $gates
  set power [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts "seq_power_down[suffix $corner]_uw = [format %.4f [expr {$power * 1e6}]]"
} else {
  fail "SEQ_MODE is $::env(SEQ_MODE), not timing, power_active or power_down"
}
