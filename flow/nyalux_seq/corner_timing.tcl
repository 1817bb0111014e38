# ============================================================================
# corner_timing.tcl  Routed sequencer timed at one corner
# ============================================================================
# Run in openroad by scripts/logic_flow.py, one session a corner, with
# LOGIC_FLOW_LIB, LOGIC_FLOW_ODB, LOGIC_FLOW_SPEF and LOGIC_FLOW_SDC set.

# Routed design
# One corner's Liberty alone, so no latency of the other corner mixes in. The SPEF
# is the flow's own extraction of the final route; the platform's extraction rules
# have one RC corner, and the late derate below is applied to nets as well.
read_liberty $::env(LOGIC_FLOW_LIB)
read_db      $::env(LOGIC_FLOW_ODB)
read_sdc     $::env(LOGIC_FLOW_SDC)
read_spef    $::env(LOGIC_FLOW_SPEF)
set_propagated_clock [all_clocks]

# 5 % derate on cells and nets, data and clock
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_cmd_units -time ns

# Strobe gates, checked by their enables
source [file join [file dirname [info script]] strobe_checks.tcl]

# ----------------------------------------------------------------------------
# Reports for the log
# ----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap}
report_checks -path_delay min -fields {slew cap}
foreach pin $enable_pins {
  report_checks -to $pin -path_delay min_max
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# A slack past 1e20 ns is OpenSTA's infinity: nothing timed that end.
proc timed {slack} {
  return [expr {[string is double -strict $slack] && abs($slack) < 1e20}]
}

set ends [concat [all_outputs] [all_registers -data_pins] [all_registers -async_pins] $enable_pins]
set untimed 0
foreach pin $ends {
  foreach slack [list [get_property $pin slack_max] [get_property $pin slack_min]] {
    if {![timed $slack]} {
      puts "untimed: [get_full_name $pin]"
      incr untimed
    }
  }
}

set strobe_setup 1e30
set strobe_hold 1e30
foreach pin $enable_pins {
  set strobe_setup [expr {min($strobe_setup, [get_property $pin slack_max])}]
  set strobe_hold  [expr {min($strobe_hold,  [get_property $pin slack_min])}]
}

set block [ord::get_db_block]
set die [$block getDieArea]
set microns [$block getDbUnitsPerMicron]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold $strobe_setup $strobe_hold] {
  if {![timed $slack]} { error "a worst slack is untimed" }
}

puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
puts "strobe_setup_slack_ns = [format %.4f $strobe_setup]"
puts "strobe_hold_slack_ns = [format %.4f $strobe_hold]"
puts "untimed_ends = $untimed"
puts "cells = $cells"
puts "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $microns / $microns}]]"
