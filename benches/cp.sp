cp bench: pump current per trim and output voltage, hiz leakage, charge and static offset of a locked pulse pair

.param tr0=0 tr1=0 tr2=0 tr3=0 upon=0 dnon=0 hzon=0 edge=50p width=0.2n
.param otrim=0 vset=0.575 oedge=40p owidth=160p

vdd vdd 0 {vdd}

* bias block from its own supply, enabled through a kit buffer; vbn and vbg carry
* the estimated rest of the chip (dividers, monitor, oscillator tails), 5 pF and 3 pF
vbs vbs 0 {vdd}
xen en_b vbs vbs 0 sg13g2_buf_1
xbias en_b vbn vbg vbs 0 bias
xlbn vbn 0 cparasitic c=5p
xlbg vbg 0 cparasitic c=3p
.nodeset v(vbn)=0.42 v(vbg)=0.42 v(xbias.vpn)=0.6 v(xbias.vpc)=0.7

* the filter's R1 alone, read at the corner for the product Icp R1
vr1 r1t 0 1
xr1t r1t 0 0 rppd w=2u l=45.9u

* Static controls for the DC part, through 250 ohm like a PFD output
vup upd 0 {upon*vdd}
vupb upbd 0 {(1-upon)*vdd}
vdn dnd 0 {dnon*vdd}
vdnb dnbd 0 {(1-dnon)*vdd}
rup upd up_a 250
rupb upbd upb_a 250
rdn dnd dn_a 250
rdnb dnbd dnb_a 250
vhz hiz 0 {hzon*vdd}
vt0 t0 0 {tr0*vdd}
vt1 t1 0 {tr1*vdd}
vt2 t2 0 {tr2*vdd}
vt3 t3 0 {tr3*vdd}

* DC instance, output forced by the measuring source
vo out_a 0 {vdd/2}
vsup vdd vdd_a 0
xdc up_a upb_a dn_a dnb_a hiz t0 t1 t2 t3 vbn out_a vdd_a 0 cp

* Locked pulse pair every 5 ns, UP and DN on together for 0.2 ns, from 250 ohm with 50 ps edges
vpu upp 0 PULSE(0 {vdd} 2n {edge} {edge} {width} 5n)
vpub upbp 0 PULSE({vdd} 0 2n {edge} {edge} {width} 5n)
vpd dnp 0 PULSE(0 {vdd} 2n {edge} {edge} {width} 5n)
vpdb dnbp 0 PULSE({vdd} 0 2n {edge} {edge} {width} 5n)
rpu upp up_b 250
rpub upbp upb_b 250
rpd dnp dn_b 250
rpdb dnbp dnb_b 250
vlo lo 0 0
vt15 t15 0 {vdd}
xtr up_b upb_b dn_b dnb_b lo t15 t15 t15 t15 vbn out_b vdd 0 cp

* Filter load on out_b (R1 6 kohm, C1 72 pF, C2 2.4 pF). A 1 Mohm rppd from 0.575 V sets
* its DC level and moves it by under 1 uV during the run.
vam out_b fil 0
xc2 fil 0 cap_cmim w=40u l=40u
xr1 fil fr1 0 rppd w=1u l=23u
xc1 fr1 0 cap_cmim w=219u l=219u
vhold hold 0 0.575
xrh fil hold 0 rppd w=0.5u l=1900u

* Offset instance: UP and DN pulses of 160 ps at half swing, every 5 ns, from
* 2u/1u inverters like the PFD output stage with its 10 fF wires (pin edges
* 30 to 50 ps). Same filter load, held at vset by a 1 Mohm rppd.
vtof tof 0 {otrim*vdd}
von opn 0 PULSE({vdd} 0 1n {oedge} {oedge} {owidth-oedge} 5n)
vop opp 0 PULSE(0 {vdd} 1n {oedge} {oedge} {owidth-oedge} 5n)
xou1 up_c opn vdd vdd sg13_lv_pmos w=2u l=0.13u
xou2 up_c opn 0 0 sg13_lv_nmos w=1u l=0.13u
xou3 upb_c opp vdd vdd sg13_lv_pmos w=2u l=0.13u
xou4 upb_c opp 0 0 sg13_lv_nmos w=1u l=0.13u
xod1 dn_c opn vdd vdd sg13_lv_pmos w=2u l=0.13u
xod2 dn_c opn 0 0 sg13_lv_nmos w=1u l=0.13u
xod3 dnb_c opp vdd vdd sg13_lv_pmos w=2u l=0.13u
xod4 dnb_c opp 0 0 sg13_lv_nmos w=1u l=0.13u
xow1 up_c 0 cparasitic c=10f
xow2 upb_c 0 cparasitic c=10f
xow3 dn_c 0 cparasitic c=10f
xow4 dnb_c 0 cparasitic c=10f
xof up_c upb_c dn_c dnb_c lo tof tof tof tof vbn out_c vdd 0 cp
vamc out_c filc 0
xc2c filc 0 cap_cmim w=40u l=40u
xr1c filc fr1c 0 rppd w=1u l=23u
xc1c fr1c 0 cap_cmim w=219u l=219u
vholdc holdc 0 {vset}
xrhc filc holdc 0 rppd w=0.5u l=1900u

.options method=trap
.control
set num_threads=1
set worst = 0

foreach t 0 1
  alterparam tr0 = $t
  alterparam tr1 = $t
  alterparam tr2 = $t
  alterparam tr3 = $t
  if $t = 0
    set tn = t0
  else
    set tn = t15
  end

  alterparam upon = 1
  alterparam dnon = 0
  reset
  dc vo 0.35 0.8 0.225
  let u0 = i(vo)[0] * 1e6
  let u1 = i(vo)[1] * 1e6
  let u2 = i(vo)[2] * 1e6
  set u0 = $&u0
  set u1 = $&u1
  set u2 = $&u2

  alterparam upon = 0
  alterparam dnon = 1
  reset
  dc vo 0.35 0.8 0.225
  let d0 = -i(vo)[0] * 1e6
  let d1 = -i(vo)[1] * 1e6
  let d2 = -i(vo)[2] * 1e6
  let u0 = $u0
  let u1 = $u1
  let u2 = $u2
  echo iup_{$tn}_v035_ua = $&u0
  echo iup_{$tn}_v0575_ua = $&u1
  echo iup_{$tn}_v080_ua = $&u2
  echo idn_{$tn}_v035_ua = $&d0
  echo idn_{$tn}_v0575_ua = $&d1
  echo idn_{$tn}_v080_ua = $&d2

  let m0 = 200 * abs(u0 - d0) / (u0 + d0)
  let m1 = 200 * abs(u1 - d1) / (u1 + d1)
  let m2 = 200 * abs(u2 - d2) / (u2 + d2)
  let worst = $worst
  let worst = max(worst, max(m0, max(m1, m2)))
  set worst = $&worst
end
let worst = $worst
echo mismatch_pct = $&worst

* Every trim with the output at VDD/2
alterparam hzon = 0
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
  let u = i(vo) * 1e6
  set uval = "$&u"
  alterparam upon = 0
  alterparam dnon = 1
  reset
  op
  let d = -i(vo) * 1e6
  echo iup{$t}_ua = $uval
  echo idn{$t}_ua = $&d
  if $t = 0
    set icp0 = "$&d"
  end
  if $t = 15
    set icp15 = "$&d"
  end
  if $t = 8
    let r1 = -1/i(vr1)
    let icpr1 = ($uval + d)/2 * 1e-6 * r1
    echo r1_ohm = $&r1
    echo icp8_r1_v = $&icpr1
  end
end

* Tri-state leakage with both drives high
alterparam tr0 = 1
alterparam tr1 = 1
alterparam tr2 = 1
alterparam tr3 = 1
alterparam upon = 1
alterparam dnon = 1
alterparam hzon = 1
reset
dc vo 0.35 0.8 0.225
let leak = vecmax(abs(i(vo))) * 1e9
echo leak_na = $&leak

* Supply current of the DC instance at rest
alterparam upon = 0
alterparam dnon = 0
alterparam hzon = 0
foreach t 0 1
  alterparam tr0 = $t
  alterparam tr1 = $t
  alterparam tr2 = $t
  alterparam tr3 = $t
  reset
  op
  let idd = i(vsup) * 1e6
  if $t = 0
    echo idd_t0_ua = $&idd
  else
    echo idd_t15_ua = $&idd
  end
end

reset
tran 1p 12n
meas tran qnet integ i(vam) from=4.5n to=9.5n
meas tran vdump_min min v(xtr.dump) from=4.5n to=9.5n
meas tran vdump_max max v(xtr.dump) from=4.5n to=9.5n
let q = qnet * 1e15
let dsw = (vdump_max - vdump_min) * 1e3
echo qnet_fc = $&q
echo dump_swing_mv = $&dsw

* Static offset: net charge of the second pulse pair over the DN current at VDD/2
set omax = -1000
set omin = 1000
foreach t 0 1
  alterparam otrim = $t
  foreach v 35 575 80
    if $v = 35
      alterparam vset = 0.35
    end
    if $v = 575
      alterparam vset = 0.575
    end
    if $v = 80
      alterparam vset = 0.80
    end
    reset
    tran 1p 9n
    meas tran qo integ i(vamc) from=5.5n to=9n
    let icpnom = $icp0 * 1e-6
    if $t = 1
      let icpnom = $icp15 * 1e-6
    end
    let ips = qo / icpnom * 1e12
    if $t = 0
      echo offset_t0_v0{$v}_ps = $&ips
    else
      echo offset_t15_v0{$v}_ps = $&ips
    end
    let omax = max($omax, ips)
    let omin = min($omin, ips)
    set omax = $&omax
    set omin = $&omin
  end
end
let omax = $omax
let omin = $omin
let worst = omax
if abs(omin) > abs(omax)
  let worst = omin
end
echo offset_ps = $&worst
echo offset_ps_max = $&omax
echo offset_ps_min = $&omin
.endc

.end
