# Area, cell count and routing violations of the routed bacwin_seq, in OpenROAD
# Environment: SEQ_RESULTS, SEQ_REPORTS and SEQ_LOGS (the flow's folders).

proc fail { message } {
  puts stderr "seq_layout: $message"
  exit 1
}

foreach name {SEQ_RESULTS SEQ_REPORTS SEQ_LOGS} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    fail "$name is not set"
  }
}
set database $::env(SEQ_RESULTS)/6_final.odb
set drc_report $::env(SEQ_REPORTS)/5_route_drc.rpt
set route_log $::env(SEQ_LOGS)/5_2_route.log
foreach file [list $database $drc_report $route_log] {
  if { ![file readable $file] } {
    fail "missing $file"
  }
}

# Routing violations
# The detailed router writes one "violation type" entry for each violation left
# after its last iteration. Its log must end on the same count.
set handle [open $drc_report]
set violations 0
foreach line [split [read $handle] "\n"] {
  if { [string match "violation type:*" [string trim $line]] } {
    incr violations
  }
}
close $handle

set handle [open $route_log]
set logged ""
foreach line [split [read $handle] "\n"] {
  if { [regexp {DRT-0199\]\s+Number of violations = (\d+)} $line -> count] } {
    set logged $count
  }
}
close $handle
if { $logged == "" } {
  fail "no violation count in $route_log"
}
if { $logged != $violations } {
  fail "$drc_report holds $violations violations, but $route_log ends on $logged"
}

# Die and cells
read_db $database
set block [ord::get_db_block]
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
set die_area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]
set cells 0
foreach instance [$block getInsts] {
  if { ![[$instance getMaster] isFiller] && [[$instance getMaster] getType] == "CORE" } {
    incr cells
  }
}

puts "route_violations = $violations"
puts "seq_area_um2 = [format %.1f $die_area]"
puts "seq_cells = $cells"
