buffer: operating point of the bias block alone, as bench buffer instantiates it
.include header.spice
.include netlist.spice

* The same lines as in benches/buffer.sp up to the bias block, with the enables up, so
* that a mismatch sample draws the same devices here as there.
* The supply and enables come up over 10 ns and the block starts as it does on the chip. A
* plain op can land on another DC solution of the reference under mismatch (Loop runs, "One
* start for every deck").
VSUP VDD 0 pwl(0 0 10n {vdd})
VGND VSS 0 0
VBE be_src VSS pwl(0 0 10n {vdd})
VBB bb_src VSS pwl(0 0 10n {vdd})
XRBE be_src bias_on VSS rppd w=1u l=3.62u
XRBB bb_src bias_en VSS rppd w=1u l=3.62u
XCBE bias_on VSS cparasitic c=10f
XCBB bias_en VSS cparasitic c=10f
Xbias bias_on vbn vbg VDD VSS bias
XLBN vbn VSS cparasitic c=5p
XLBG vbg VSS cparasitic c=3p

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
