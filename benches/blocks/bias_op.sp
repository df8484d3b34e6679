blocks: operating point of the bias block alone, the start of every deck that holds it
.include header.spice
.include netlist.spice
.include levels.spice

* The supply comes up over 10 ns and the block starts as it does on the chip. A plain op
* can land on another DC solution of the reference: in one mismatch sample at tt it gave
* vbn 0.383 V where the block powers up to 0.451 V.
Vdd vdd 0 pwl(0 0 10n {vdd})
Ren vdd en 100
Xbias en vbn vbg vdd 0 bias
XLbn vbn 0 cparasitic c=5p
XLbg vbg 0 cparasitic c=3p

.control
set num_threads=1
tran 1n 1u 0 1n
let last = length(time) - 1
echo "* bias block at the end of its power-up" > bias_op.txt
foreach node vbn vbg xbias.vgm xbias.vpc xbias.rs xbias.st xbias.vpn xbias.xa xbias.xb xbias.xq xbias.sr xbias.ta xbias.da xbias.enb
  let value = v($node)[last]
  echo "$node = $&value" >> bias_op.txt
end
.endc
.end
