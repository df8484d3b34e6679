# The logic clock while the reset is held: the reference itself, through the select in
# ref_clock_divider. It is a second clock on the logic clock's root, logically exclusive
# with logic_clk, so every path inside the logic is timed at the reference's period as
# well. The ports stay timed against logic_clk alone, since the reset ignores them.
# The clock tree builder stops on a second clock on one pin, so the flow adds this clock
# after CTS (POST_CTS_TCL in flow/config.mk), which puts it in the SDC of every later
# stage, and flow/timing.tcl adds it after reading flow/pll_logic.sdc.
set logic_root [get_pins -of_objects [get_nets clk] -filter "direction == output"]
create_generated_clock -name logic_bypass_clk -source [get_ports ref_clk] -divide_by 1 \
  -add -master_clock [get_clocks ref_clk] $logic_root
set_clock_groups -logically_exclusive -group [get_clocks logic_clk] \
  -group [get_clocks logic_bypass_clk]
set_clock_uncertainty -setup 0.1 [get_clocks logic_bypass_clk]
set_clock_uncertainty -hold 0.05 [get_clocks logic_bypass_clk]
set_propagated_clock [get_clocks logic_bypass_clk]

# Crossings into and out of the divider domain, as for the other reference clocks
set divider_clocks [get_clocks {div_clk watchdog_clk}]
set divider_period [get_property [get_clocks div_clk] period]
set_max_delay -ignore_clock_latency $divider_period -from [get_clocks logic_bypass_clk] \
  -to $divider_clocks
set_max_delay -ignore_clock_latency $divider_period -from $divider_clocks \
  -to [get_clocks logic_bypass_clk]
set_false_path -hold -from [get_clocks logic_bypass_clk] -to $divider_clocks
set_false_path -hold -from $divider_clocks -to [get_clocks logic_bypass_clk]
