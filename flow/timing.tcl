# Slack or power of the routed logic at one corner, in a session of its own
set corner $::env(TIMING_CORNER)
set out $::env(TIMING_OUT)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typ  sg13g2_stdcell_typ_1p20V_25C.lib
}
# The platform has one set of extraction rules, so we take 10% off or on for the RC corners
set rc_factors {slow 1.1 fast 0.9 typ 1.0}

read_liberty $platform/lib/[dict get $libraries $corner]
read_db $::env(TIMING_ODB)

# Extraction
set factor [dict get $rc_factors $corner]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $out/$corner.spef
read_spef $out/$corner.spef

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
source [file join [file dirname [info script]] bypass_clock.tcl]

# Constraint check. The logic's registers carry two clocks by design (ref/2, and the
# reference while the reset is held); any other register pin with two clocks, or a
# logic register without both, is written into the report as an error.
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks \
  > $out/$corner.check_setup.rpt
check_setup -verbose -multiple_clock > $out/$corner.multiple_clock.rpt
proc pin_names {pins} {
  set names {}
  foreach pin $pins { lappend names [get_full_name $pin] }
  return [lsort $names]
}
set two_clocks {}
set in_list 0
set channel [open $out/$corner.multiple_clock.rpt]
foreach line [split [read $channel] "\n"] {
  if {[regexp {register/latch pins with multiple clocks} $line]} {
    set in_list 1
  } elseif {$in_list && [regexp {^\s+(\S+)\s*$} $line -> name]} {
    lappend two_clocks $name
  } elseif {[string trim $line] ne ""} {
    set in_list 0
  }
}
close $channel
set two_clocks [lsort $two_clocks]
set logic_pins [pin_names [all_registers -clock_pins -clock [get_clocks logic_clk]]]
set bypass_pins [pin_names [all_registers -clock_pins -clock [get_clocks logic_bypass_clk]]]
if {$two_clocks ne $logic_pins || $bypass_pins ne $logic_pins} {
  set channel [open $out/$corner.check_setup.rpt a]
  puts $channel "error: the register pins with two clocks ([llength $two_clocks]) are not the\
    logic clock's ([llength $logic_pins]) and the bypass clock's ([llength $bypass_pins])"
  close $channel
}

if {$corner eq "typ"} {
  # Vectorless, 0.1 transitions per period of the fastest clock on every input. The
  # generated clocks get their rate by hand, since the flop before each of them
  # would otherwise pass on the activity of its data input.
  set_power_activity -input -activity 0.1
  foreach clock [get_clocks {logic_clk watchdog_clk}] {
    set_power_activity -pins [get_property $clock sources] \
      -density [expr {2.0 / [get_property $clock period]}]
  }
  report_power > $out/typ.power.rpt
} else {
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $out/$corner.setup.rpt
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $out/$corner.hold.rpt
  report_worst_slack -max -digits 4 > $out/$corner.slack.rpt
  report_worst_slack -min -digits 4 >> $out/$corner.slack.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt
}
