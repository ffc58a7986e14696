# snotrack_seq constraints

current_design snotrack_seq

# 20 MHz sampling clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
# Budget a fifth of the period outside the block on every port. enable and
# rst_n are timed against clk, which gives the clear they drive its recovery
# and removal checks. A release that misses them can upset enable_seen alone,
# because every other register then holds 0 with 0 at its input.
set port_delay [expr {0.2 * $clk_period}]
set_input_delay $port_delay -clock clk [get_ports {rst_n enable}]
set_output_delay $port_delay -clock clk [get_ports {en valid frame}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n enable}]
set_load 0.01 [get_ports {en valid frame}]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
