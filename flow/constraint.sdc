# =============================================================================
# constraint.sdc    timing constraints of the sequencer
# =============================================================================

current_design sequencer

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Derate and limits
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_max_fanout 8 [current_design]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set port_delay  [expr {0.2 * $clk_period}]
set data_inputs [get_ports {rst_n mode start ts[*] th[*]}]
set outputs     [get_ports {trk_n rst tmx}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk -max $port_delay $data_inputs
set_input_delay  -clock clk -min 0.0         $data_inputs
set_output_delay -clock clk -max $port_delay $outputs
set_output_delay -clock clk -min 0.0         $outputs

# clk_s is the sample clock, asynchronous to clk. It reaches trk_n through the output mux
# alone and clocks no register, so only that delay is bounded. The bound includes trk_n's
# output delay, which leaves 5 ns on chip.
set_max_delay [expr {$port_delay + 5.0}] -from [get_ports clk_s] -to [get_ports trk_n]
