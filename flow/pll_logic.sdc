# pll_logic constraints, read by the flow and by flow/timing.tcl

# Reference at the top of its range (205 MHz), and the divider at its fastest
# while the search counts the top band (220 MHz)
set ref_period 4.878
set div_period 4.545

# A fifth of the logic period for each port
set io_budget [expr {0.2 * 2 * $ref_period}]

# Clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# Logic clock (ref/2) and watchdog clock (div/2) on the driver of each net, which is
# the buffer that flow/clock_roots.tcl puts after the logic clock's select and after
# the watchdog's divider flop
set logic_root [get_pins -of_objects [get_nets clk] -filter "direction == output"]
create_generated_clock -name logic_clk -source [get_ports ref_clk] -divide_by 2 $logic_root
create_generated_clock -name watchdog_clk -source [get_ports div_clk] -divide_by 2 \
  [get_pins -of_objects [get_nets u_watchdog.wd_clk] -filter "direction == output"]

# While the reset is held the logic runs on the reference itself; flow/bypass_clock.tcl
# adds that clock once the clock tree is built (flow/timing.tcl and the flow after CTS)

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set async_inputs [get_ports {rst_n vlo vhi gate_closed reg_we reg_addr* reg_wdata*}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The asynchronous inputs land on synchronisers, or (reg_addr, reg_wdata) are held
# across the synchronised write strobe, so they get a setup bound but no hold check
set_input_delay -clock logic_clk -max $io_budget $async_inputs
set_input_delay -clock logic_clk -min 0 $async_inputs
set_false_path -hold -from $async_inputs

# lock_hit moves 0.46 ns (fast, divider leading 300 ps) to 1.6 ns (slow) after a reference
# edge at the detector, and up to 1.93 ns where the error sits at a sampler's threshold
# (bench pfd); it is sampled on the falling edge
set_input_delay -clock ref_clk -max 2.0 [get_ports lock_hit]
set_input_delay -clock ref_clk -min 0.2 [get_ports lock_hit]

set_output_delay -clock logic_clk -max $io_budget [all_outputs]
set_output_delay -clock logic_clk -min 0 [all_outputs]

# Crossings between the reference and divider domains. Each is a Gray code, a
# synchroniser or the lor flag on its way to the pins, so it has no hold check and
# keeps a bound of one divider period, which holds a Gray code's skew under one
# period of either clock.
set reference_clocks [get_clocks {ref_clk logic_clk}]
set divider_clocks [get_clocks {div_clk watchdog_clk}]
set_max_delay -ignore_clock_latency $div_period -from $reference_clocks -to $divider_clocks
set_max_delay -ignore_clock_latency $div_period -from $divider_clocks -to $reference_clocks
set_false_path -hold -from $reference_clocks -to $divider_clocks
set_false_path -hold -from $divider_clocks -to $reference_clocks
