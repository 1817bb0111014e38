# ============================================================================
# logic_flow_strobes.tcl  Strobe checks on the gates of logic_flow_strobes.v
# ============================================================================
set here [file dirname [info script]]
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_verilog [file join $here $::env(STROBES_NETLIST)]
link_design strobes

# A 100 ns clock, propagated through the cells; no wire loads
create_clock -name clk -period 100 [get_ports CLK]
set_input_delay 1 -clock clk [get_ports {D RST_N}]
set_output_delay 1 -clock clk [all_outputs]
set_propagated_clock [all_clocks]
set_cmd_units -time ns

source [file join $here .. .. flow nyalux_seq strobe_checks.tcl]

foreach port {CMP XFR CNT SCK} pin $enable_pins {
  puts "$port setup [get_property $pin slack_max] hold [get_property $pin slack_min]"
}
