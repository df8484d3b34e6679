blocks: pump UP and DN current for every trim at VDD/2, with the bias block
.include header.spice
.include netlist.spice
.param tr0=0 tr1=0 tr2=0 tr3=0 upon=0 dnon=0

Vdd vdd 0 {vdd}

* bias block enabled through a kit buffer, vbn loaded by the rest of the chip
Ven en_in 0 {vdd}
Xen en en_in vdd 0 sg13g2_buf_1
Xbias en vbn vbg vdd 0 bias
XLbn vbn 0 cparasitic c=5p
XLbg vbg 0 cparasitic c=3p

* switch drives through 250 ohm, as from the detector's output stage
Vup upd 0 {upon*vdd}
Vupb upbd 0 {(1 - upon)*vdd}
Vdn dnd 0 {dnon*vdd}
Vdnb dnbd 0 {(1 - dnon)*vdd}
Rup upd up 250
Rupb upbd upb 250
Rdn dnd dn 250
Rdnb dnbd dnb 250

* trim through 100 ohm, hiz low
Vt0 t0d 0 {tr0*vdd}
Vt1 t1d 0 {tr1*vdd}
Vt2 t2d 0 {tr2*vdd}
Vt3 t3d 0 {tr3*vdd}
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
let up = vector(16)
let dn = vector(16)
foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tv = $t
  let bit0 = tv - 2*floor(tv/2)
  let bit1 = floor(tv/2) - 2*floor(tv/4)
  let bit2 = floor(tv/4) - 2*floor(tv/8)
  let bit3 = floor(tv/8)
  alterparam tr0 = $&bit0
  alterparam tr1 = $&bit1
  alterparam tr2 = $&bit2
  alterparam tr3 = $&bit3
  alterparam upon = 1
  alterparam dnon = 0
  reset
  op
  let iup = i(vo)*1e6
  set iup = "$&iup"
  alterparam upon = 0
  alterparam dnon = 1
  reset
  op
  let idn = -i(vo)*1e6
  set idn = "$&idn"
  destroy all
  let up[$t] = $iup
  let dn[$t] = $idn
end
foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let u = up[$t]
  let d = dn[$t]
  echo "pump_up{$t}_ua = $&u"
  echo "pump_dn{$t}_ua = $&d"
end
.endc
.end
