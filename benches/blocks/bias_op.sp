blocks: operating point of the bias block alone, the start for the divider decks
.include header.spice
.include netlist.spice
.include levels.spice

Vdd vdd 0 {vdd}
Ren vdd en 100
Xbias en vbn vbg vdd 0 bias
XLbn vbn 0 cparasitic c=5p
XLbg vbg 0 cparasitic c=3p

.control
set num_threads=1
op
print all > bias_op.txt
.endc
.end
