# A buffer after the logic clock's select (ref/2) and the watchdog's divider flop (div/2)
# to carry their generated clocks.
# The clock tree builder crashes on a generated clock defined on a flop's own output.
# The buffer takes over the net's name, so the SDC finds it as the net's driver.
foreach net {clk u_watchdog.wd_clk} {
  set buffer [insert_buffer -net $net -buffer_cell sg13g2_buf_4 \
    -buffer_name [string map {. _} $net]_root]
  set_dont_touch $buffer

  # The tree builder skips a net driven by a buffer that timing repair inserted,
  # so the root is marked as a netlist cell
  [[ord::get_db_block] findInst [get_full_name $buffer]] setSourceType NETLIST
}
read_sdc $::env(SDC_FILE)
