proc read_text { path } {
  if { ![file readable $path] } {
    error "$path: no such file"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

set results $::env(RESULTS_DIR)

# DETAILED ROUTING
set route [read_text $::env(LOG_DIR)/5_2_route.json]
if { ![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $route -> violations] } {
  error "5_2_route.json: no DRC count"
}
if { ![regexp {"detailedroute__antenna__violating__nets":\s*([0-9]+)} $route -> antenna_nets] } {
  error "5_2_route.json: no antenna count"
}

# DERATE
# Read back from the SDC that the flow wrote from its own timer at the end, not from flow/constraint.sdc.
set early {}
set late {}
foreach line [split [read_text $results/6_final.sdc] "\n"] {
  set words [regexp -all -inline {\S+} $line]
  set factor [lindex $words end]
  if { [lindex $words 0] != "set_timing_derate" || ![string is double -strict $factor] } {
    continue
  }
  if { [lsearch -exact $words -early] >= 0 } {
    lappend early [expr { 100 * (1 - $factor) }]
  } elseif { [lsearch -exact $words -late] >= 0 } {
    lappend late [expr { 100 * ($factor - 1) }]
  }
}
if { [llength $early] == 0 || [llength $late] == 0 } {
  error "6_final.sdc: no early and late derate"
}
set derate [tcl::mathfunc::min {*}$early {*}$late]

# SLACK ON THE ROUTED DESIGN
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
}
foreach corner $::env(CORNERS) {
  puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
puts "antenna_nets = $antenna_nets"
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
puts [format "derate_pct = %.4g" $derate]
