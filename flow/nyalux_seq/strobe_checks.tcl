# ============================================================================
# strobe_checks.tcl  Enable checks of the sequencer's gated strobes
# ============================================================================
# CMP, XFR, CNT and SCK are CLK gated by a register inside the block and end at
# ports. OpenSTA infers a clock gating check only ahead of a register's clock pin,
# so none of these gates gets one. Each enable is checked here instead: it may change
# only while its gate is closed, from the edge that closes the gate to the next edge
# that opens it, half a period later (CLK has an even duty cycle). Both checks count
# from the closing edge at the gate. Setup, with a setup time of minus half a period,
# pairs zero-cycle, so an enable launched on the opening edge fails it. Hold pairs a
# period early by default, and a multicycle of -1 brings it onto the same closing
# edge. OpenSTA warns that an enable is no endpoint (STA-1551) but applies the
# multicycle, as the timing log's reports show.
#
# Sourced into a session that has the clock clk; leaves the enables in enable_pins.

proc driver_pin {net} {
  return [get_pins -of_objects $net -filter "direction==output"]
}

# Clock level at the gate that passes the enable to the output
proc open_level {gate clock_pin enable_pin out_pin} {
  set cell [get_property $gate ref_name]
  set function [[get_lib_pins */$cell/[get_property $out_pin lib_pin_name]] function]
  set expression [string map {+ " || " | " || " * " && " & " && "} $function]
  set clock_name [get_property $clock_pin lib_pin_name]
  set enable_name [get_property $enable_pin lib_pin_name]
  set levels {}
  foreach level {0 1} {
    set outputs {}
    foreach enable {0 1} {
      set value [regsub -all "\\m$clock_name\\M" $expression $level]
      set value [regsub -all "\\m$enable_name\\M" $value $enable]
      lappend outputs [expr "!!($value)"]
    }
    if {[lindex $outputs 0] != [lindex $outputs 1]} { lappend levels $level }
  }
  if {[llength $levels] != 1} {
    error "strobe gate [get_full_name $gate] ($cell, $function) has no single open level"
  }
  return $levels
}

set half_period [expr {[get_property [get_clocks clk] period] / 2.0}]
set enable_pins {}
foreach port {CMP XFR CNT SCK} {
  # Back through the output buffers to the gate
  set out_pin [driver_pin [get_nets $port]]
  while {1} {
    if {[llength $out_pin] != 1} { error "$port has no single driver" }
    set gate [get_cells -of_objects $out_pin]
    set inputs [get_pins -of_objects $gate -filter "direction==input"]
    if {[llength $inputs] != 1} break
    set out_pin [driver_pin [get_nets -of_objects [lindex $inputs 0]]]
  }

  set clock_pins {}
  set data_pins {}
  foreach pin $inputs {
    if {[llength [get_property $pin clocks]]} { lappend clock_pins $pin } else { lappend data_pins $pin }
  }
  if {[llength $clock_pins] != 1 || [llength $data_pins] != 1} {
    error "$port: gate [get_full_name $gate] has no single clock and enable input"
  }
  set clock_pin [lindex $clock_pins 0]
  set enable_pin [lindex $data_pins 0]

  if {[open_level $gate $clock_pin $enable_pin $out_pin]} {
    set closing -fall_from
  } else {
    set closing -rise_from
  }
  set_data_check $closing $clock_pin -to $enable_pin -setup [expr {-$half_period}]
  set_data_check $closing $clock_pin -to $enable_pin -hold 0
  set_multicycle_path -1 -hold -to $enable_pin
  lappend enable_pins $enable_pin
  puts "strobe $port: gate [get_full_name $gate], clock [get_full_name $clock_pin],\
        enable [get_full_name $enable_pin]"
}
