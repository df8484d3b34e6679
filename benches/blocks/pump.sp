blocks: pump UP and DN current for every trim at VDD/2, and at the detector curve's outputs, with the bias block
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

* The detector curve's trims at its two output voltages: ngspice -D curve_trims="0 8 15"
* -D vout_lo=0.42 -D vout_hi=0.78, or these defaults
if $?curve_trims
  compose curve values $curve_trims
else
  compose curve values 0 8 15
end
if $?vout_lo
  set lo = $vout_lo
else
  set lo = 0.42
end
if $?vout_hi
  set hi = $vout_hi
else
  set hi = 0.78
end
echo "pump_vout_lo_v = $lo"
echo "pump_vout_hi_v = $hi"
compose outputs values $lo $hi
let n = length(curve)
let k = 0
while k < n
  let tv = curve[k]
  set t = "$&tv"
  let bit0 = (tv - 2*floor(tv/2))*$level
  let bit1 = (floor(tv/2) - 2*floor(tv/4))*$level
  let bit2 = (floor(tv/4) - 2*floor(tv/8))*$level
  let bit3 = floor(tv/8)*$level
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  let j = 0
  while j < 2
    set side = lo
    if j > 0
      set side = hi
    end
    let out_v = outputs[j]
    alter vo dc = $&out_v
    alter vup dc = $level
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $level
    op
    let iup = i(vo)*1e6
    echo "pump_up{$t}_{$side}_ua = $&iup"
    alter vup dc = 0
    alter vupb dc = $level
    alter vdn dc = $level
    alter vdnb dc = 0
    op
    let idn = -i(vo)*1e6
    echo "pump_dn{$t}_{$side}_ua = $&idn"
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
