# ---------------------------------------------------------------------------
# corner_timing.tcl  routed slack of one corner, derate applied
# ---------------------------------------------------------------------------

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------------------
# Parasitics
# ---------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)

# The kit's extraction rules have one corner. Capacitance is scaled through
# the SPEF's unit (1.12 slow, 0.88 fast), because adjust_rc crashes here.
set spef [open $::env(FLOW_SPEF)]
set text [read $spef]
close $spef
if {![regsub {\*C_UNIT 1 PF} $text "*C_UNIT $::env(FLOW_CAP_SCALE) PF" text]} {
  error "no *C_UNIT 1 PF line in $::env(FLOW_SPEF)"
}
set spef [open $::env(FLOW_SPEF) w]
puts -nonewline $spef $text
close $spef
read_spef $::env(FLOW_SPEF)

# ---------------------------------------------------------------------------
# Constraint coverage
# ---------------------------------------------------------------------------

with_output_to_variable unchecked {
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
    -loops -generated_clocks
}
if {[string trim $unchecked] ne ""} {
  puts $unchecked
  error "check_setup found paths that are not constrained"
}

with_output_to_variable electrical {
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}
puts $electrical

# ---------------------------------------------------------------------------
# Worst paths
# ---------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}

# Arrival at the end of the worst path of one kind, from its start.
proc worst_arrival {kind {from ""} {to ""}} {
  if {$from eq ""} {
    set ends [find_timing_paths -path_delay $kind -sort_by_slack]
  } else {
    set ends [find_timing_paths -path_delay $kind -from $from -to $to]
  }
  if {[llength $ends] == 0} {
    error "no $kind path is timed"
  }
  set worst [lindex $ends 0]
  set points [get_property $worst points]
  return [list [get_property $worst startpoint] [get_property $worst endpoint] \
    [[lindex $points end] arrival] [get_property $worst slack]]
}

lassign [worst_arrival max] setup_from setup_to setup_arrival setup_slack
lassign [worst_arrival min] hold_from hold_to hold_arrival hold_slack
puts "worst setup path ends at [get_full_name $setup_to], slack $setup_slack"
puts "worst hold path ends at [get_full_name $hold_to], slack $hold_slack"
puts "FLOW setup_slack_ns [sta::worst_slack -max]"
puts "FLOW hold_slack_ns [sta::worst_slack -min]"

# ---------------------------------------------------------------------------
# Applied derate
# ---------------------------------------------------------------------------

# Every delay on these paths is derated, so the ratio of the same path's
# arrival with and without the derate is the derate itself.
unset_timing_derate
set setup_plain [lindex [worst_arrival max $setup_from $setup_to] 2]
set hold_plain  [lindex [worst_arrival min $hold_from $hold_to] 2]

puts "FLOW late_arrival_ratio [expr {$setup_arrival / $setup_plain}]"
puts "FLOW early_arrival_ratio [expr {$hold_arrival / $hold_plain}]"

# ---------------------------------------------------------------------------
# Size
# ---------------------------------------------------------------------------

set cells 0
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set die [$block getDieArea]
puts "FLOW cells $cells"
puts "FLOW cell_area_um2 $area"
puts "FLOW die_area_um2 [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]"
