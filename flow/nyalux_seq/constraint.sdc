# ============================================================================
# constraint.sdc  Frame clock and row-driver budgets of the sequencer
# ============================================================================
current_design nyalux_seq

# Frame clock
# 82.6 kHz, a 12.107 us period (architecture, Conditions); times in ns
set clk_period 12107.0
create_clock -name clk -period $clk_period [get_ports CLK]

# Margins for the clock source's jitter
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Drive and load
# Each output drives the input of one row driver, as in its line bench: 8 um by
# 0.45 um of sg13_hv gate (about 20 fF) and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Reset release
# RST_N is released about a quarter period after a falling edge, as the sequencer's
# event bench does, so that it is clear of the edges of both register banks.
set_input_delay -clock clk -clock_fall -max [expr {0.30 * $clk_period}] [get_ports RST_N]
set_input_delay -clock clk -clock_fall -min [expr {0.20 * $clk_period}] [get_ports RST_N]

# Row-driver budget
# The pixel acts on events half a period apart (architecture, Frame). A tenth of the
# period is kept for the row driver and its line (an edge of about 50 ns at the
# slow corner), so every control has settled well before the next half-clock event.
set_output_delay -clock clk -max [expr {0.10 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
