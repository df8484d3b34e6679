blocks: pump UP and DN current for every trim at VDD/2, with the bias block
.include header.spice
.include netlist.spice
.include levels.spice

Vdd vdd 0 {vdd}

* bias block enabled through a kit buffer, vbn loaded by the rest of the chip
Ven en_in 0 {vdd}
Xen en en_in vdd 0 sg13g2_buf_1
Xbias en vbn vbg vdd 0 bias
XLbn vbn 0 cparasitic c=5p
XLbg vbg 0 cparasitic c=3p
.include bias_nodeset.spice

* switch drives through 250 ohm, as from the detector's output stage
Vup upd 0 0
Vupb upbd 0 {vdd}
Vdn dnd 0 0
Vdnb dnbd 0 {vdd}
Rup upd up 250
Rupb upbd upb 250
Rdn dnd dn 250
Rdnb dnbd dnb 250

* trim through 100 ohm, hiz low
Vt0 t0d 0 0
Vt1 t1d 0 0
Vt2 t2d 0 0
Vt3 t3d 0 0
Rt0 t0d t0 100
Rt1 t1d t1 100
Rt2 t2d t2 100
Rt3 t3d t3 100
Rhz 0 hiz 100

* output held at VDD/2; current into the filter is positive
Vo out 0 {vdd/2}
Xcp up upb dn dnb hiz t0 t1 t2 t3 vbn out vdd 0 cp

.control
set num_threads=1

* Sources are altered between operating points, so each starts from the last one.
op
let level = v(vdd)
set level = "$&level"
foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tv = $t
  let bit0 = (tv - 2*floor(tv/2))*$level
  let bit1 = (floor(tv/2) - 2*floor(tv/4))*$level
  let bit2 = (floor(tv/4) - 2*floor(tv/8))*$level
  let bit3 = floor(tv/8)*$level
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  alter vup dc = $level
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $level
  op
  let iup = i(vo)*1e6
  echo "pump_up{$t}_ua = $&iup"
  alter vup dc = 0
  alter vupb dc = $level
  alter vdn dc = $level
  alter vdnb dc = 0
  op
  let idn = -i(vo)*1e6
  echo "pump_dn{$t}_ua = $&idn"
  destroy all
end
.endc
.end
