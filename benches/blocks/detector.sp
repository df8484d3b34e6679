blocks: detector and pump, net charge per cycle against phase error at one trim and output voltage
.include header.spice
.include netlist.spice
.include levels.spice

* Trim and pump output voltage of the run: ngspice -D trim=N -D vout=V, or these defaults
.param trim=8 vout={vdd/2}

Vdd vdd 0 {vdd}
Xbias vdd vbn vbg vdd 0 bias

* Reference and divider clocks from 50 ohm with 100 ps edges, each through a copy of
* the reference buffer, so both reach the detector with the same edge and delay.
* After one cycle at zero error the divider edges are placed -300, -200, -150, -100, -60,
* -30, -20, -12, -6, -3, 0, 3, 6, 12, 20, 30, 60, 100, 150, 200 and 300 ps from the
* reference edges (positive: divider late), in rising order, so that each cycle follows one
* much like it, as in a settling loop. The 5 ns cycle leaves over 4 ns after a 300 ps pulse
* and its reset.
Vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
Rref ref_src ref_in 50
Xrefbuf ref_in ref_clk vdd 0 refbuf
Vdiv div_src 0 pwl(0 0
+ 2000p 0 2100p {vdd} 4500p {vdd} 4600p 0
+ 6700p 0 6800p {vdd} 9200p {vdd} 9300p 0
+ 11800p 0 11900p {vdd} 14300p {vdd} 14400p 0
+ 16850p 0 16950p {vdd} 19350p {vdd} 19450p 0
+ 21900p 0 22000p {vdd} 24400p {vdd} 24500p 0
+ 26940p 0 27040p {vdd} 29440p {vdd} 29540p 0
+ 31970p 0 32070p {vdd} 34470p {vdd} 34570p 0
+ 36980p 0 37080p {vdd} 39480p {vdd} 39580p 0
+ 41988p 0 42088p {vdd} 44488p {vdd} 44588p 0
+ 46994p 0 47094p {vdd} 49494p {vdd} 49594p 0
+ 51997p 0 52097p {vdd} 54497p {vdd} 54597p 0
+ 57000p 0 57100p {vdd} 59500p {vdd} 59600p 0
+ 62003p 0 62103p {vdd} 64503p {vdd} 64603p 0
+ 67006p 0 67106p {vdd} 69506p {vdd} 69606p 0
+ 72012p 0 72112p {vdd} 74512p {vdd} 74612p 0
+ 77020p 0 77120p {vdd} 79520p {vdd} 79620p 0
+ 82030p 0 82130p {vdd} 84530p {vdd} 84630p 0
+ 87060p 0 87160p {vdd} 89560p {vdd} 89660p 0
+ 92100p 0 92200p {vdd} 94600p {vdd} 94700p 0
+ 97150p 0 97250p {vdd} 99650p {vdd} 99750p 0
+ 102200p 0 102300p {vdd} 104700p {vdd} 104800p 0
+ 107300p 0 107400p {vdd} 109800p {vdd} 109900p 0)
Rdiv div_src div_in 50
Xdivbuf div_in div_clk vdd 0 refbuf

* detector cleared for the first 1.5 ns; guard low, so no lone pulse is cut
Vclr clr_src 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
Rclr clr_src clr 1k
Rguard 0 guard 1k
Xpfd ref_clk div_clk clr guard up upb dn dnb lock_hit vdd 0 pfd
XLhit lock_hit 0 cparasitic c=5f

* trim through 100 ohm, hiz low
Vt0 t0d 0 {vdd*(trim - 2*floor(trim/2))}
Vt1 t1d 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
Vt2 t2d 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
Vt3 t3d 0 {vdd*floor(trim/8)}
Rt0 t0d t0 100
Rt1 t1d t1 100
Rt2 t2d t2 100
Rt3 t3d t3 100
Rhz 0 hiz 100

* pump into the filter, whose node is held at vout by a 1 Mohm rppd
Xcp up upb dn dnb hiz t0 t1 t2 t3 vbn cpo vdd 0 cp
Vam cpo cp 0
Xlpf cp vctrl hiz vdd 0 lpf
Vhold hold 0 {vout}
Xrh cp hold 0 rppd w=0.5u l=1900u
.ic v(cp)={vout} v(vctrl)={vout} v(xlpf.nc1)={vout}

.options method=trap
.control
set num_threads=1

* -D trim and -D vout replace the defaults before the netlist is built
if $?trim
  alterparam trim = $trim
end
if $?vout
  alterparam vout = $vout
end
reset

save v(vdd) v(ref_clk) v(div_clk) v(cp) i(vam)
tran 2p 111n 0 10p
let vh = v(vdd)[0]/2
set vh = "$&vh"

* charge into the filter over each cycle, 2 ns before to 3 ns after the reference edge
let cycles = 21
let missing = 0
let error_ps = vector(21)
let charge_fc = vector(21)
let k = 0
while k < cycles
  let kk = k + 2
  let e_ref = -1
  let e_div = -1
  let q = 1e30
  meas tran e_ref when v(ref_clk)=$vh rise=$&kk
  meas tran e_div when v(div_clk)=$vh rise=$&kk
  if e_ref < 0 or e_div < 0
    let missing = missing + 1
  end
  let q_from = e_ref - 2e-9
  let q_to = e_ref + 3e-9
  meas tran q integ i(vam) from=$&q_from to=$&q_to
  if q > 1e29
    let missing = missing + 1
  end
  let error_ps[k] = (e_div - e_ref)*1e12
  let charge_fc[k] = q*1e15
  let k = k + 1
end
print error_ps charge_fc

* output voltage the pump saw: the least and greatest of the filter node over the walk
let cp_low = vecmin(v(cp))
let cp_high = vecmax(v(cp))

* charge at zero error, between the two nearest samples
let k0 = -1
let k = 0
while k < cycles - 1
  if error_ps[k] <= 0 and error_ps[k+1] > 0
    let k0 = k
  end
  let k = k + 1
end
if k0 < 0
  let missing = missing + 1
  let k0 = 0
end
let ea = error_ps[k0]
let eb = error_ps[k0+1]
let q0 = charge_fc[k0] + (charge_fc[k0+1] - charge_fc[k0])*(0 - ea)/(eb - ea)

* Slopes in fC/ps: near zero the chord between the innermost points at least 2 ps either
* side of zero (the cycles placed at -3 and +3 ps), and on each side the chord between the
* points nearest 60 and 150 ps of that sign.
let k_neg = -1
let k_pos = -1
let k_60 = 0
let k_150 = 0
let k_m60 = 0
let k_m150 = 0
let k = 0
while k < cycles
  let e = error_ps[k]
  if e <= -2
    let k_neg = k
  end
  if e >= 2 and k_pos < 0
    let k_pos = k
  end
  if abs(e - 60) < abs(error_ps[k_60] - 60)
    let k_60 = k
  end
  if abs(e - 150) < abs(error_ps[k_150] - 150)
    let k_150 = k
  end
  if abs(e + 60) < abs(error_ps[k_m60] + 60)
    let k_m60 = k
  end
  if abs(e + 150) < abs(error_ps[k_m150] + 150)
    let k_m150 = k
  end
  let k = k + 1
end
if k_neg < 0 or k_pos < 0
  let missing = missing + 1
  let k_neg = 0
  let k_pos = 1
end
let slope0 = (charge_fc[k_pos] - charge_fc[k_neg])/(error_ps[k_pos] - error_ps[k_neg])
let slope_up = (charge_fc[k_150] - charge_fc[k_60])/(error_ps[k_150] - error_ps[k_60])
let slope_dn = (charge_fc[k_m60] - charge_fc[k_m150])/(error_ps[k_m60] - error_ps[k_m150])

* gain on each side from the 12 to 30 ps points, in fC/ps (mA)
let s_up = 0
let s_dn = 0
let n_up = 0
let n_dn = 0
let k = 0
while k < cycles
  let e = error_ps[k]
  if e >= 10 and e <= 35
    let s_up = s_up + (charge_fc[k] - q0)/e
    let n_up = n_up + 1
  end
  if e <= -10 and e >= -35
    let s_dn = s_dn + (charge_fc[k] - q0)/e
    let n_dn = n_dn + 1
  end
  let k = k + 1
end
if n_up < 1 or n_dn < 1
  let missing = missing + 1
  let n_up = 1
  let n_dn = 1
end
let gain_up = s_up/n_up
let gain_dn = s_dn/n_dn

* dead zone: the largest error up to 35 ps whose charge, less the zero-error charge, is
* under half of what that side's gain gives
let dead = 0
let k = 0
while k < cycles
  let e = error_ps[k]
  if abs(e) > 1 and abs(e) <= 35
    let g = gain_up
    if e < 0
      let g = gain_dn
    end
    let moved = (charge_fc[k] - q0)/e
    if moved < 0.5*g and abs(e) > dead
      let dead = abs(e)
    end
  end
  let k = k + 1
end

let trim_used = @vt3[dc]*8/v(vdd)[0] + @vt2[dc]*4/v(vdd)[0] + @vt1[dc]*2/v(vdd)[0] + @vt0[dc]/v(vdd)[0]
let vout_used = @vhold[dc]
let gain_up_ua = 1000*gain_up
let gain_dn_ua = 1000*gain_dn
let slope0_ua = 1000*slope0
let ratio_up = slope_up/slope0
let ratio_dn = slope_dn/slope0
let pfd_dead_zone_ps = dead
echo "detector_missing_edges = $&missing"
echo "detector_trim = $&trim_used"
echo "detector_vout_v = $&vout_used"
echo "detector_cp_low_v = $&cp_low"
echo "detector_cp_high_v = $&cp_high"
echo "pfd_dead_zone_ps = $&pfd_dead_zone_ps"
echo "detector_charge0_fc = $&q0"
echo "detector_gain_up_ua = $&gain_up_ua"
echo "detector_gain_dn_ua = $&gain_dn_ua"
echo "detector_slope0_ua = $&slope0_ua"
echo "detector_ratio_up = $&ratio_up"
echo "detector_ratio_dn = $&ratio_dn"

* Net charge of each cycle less the zero-error charge. Over the DC current of the leading
* side at this trim and output voltage (pump deck) it is the model's detector curve, and the
* zero-error charge over the mean DC current is its static offset.
echo "detector_points = $&cycles"
let k = 0
while k < cycles
  let e = error_ps[k]
  let moved = charge_fc[k] - q0
  set index = "$&k"
  echo "pfd_error{$index}_ps = $&e"
  echo "pfd_charge{$index}_fc = $&moved"
  let k = k + 1
end
.endc
.end
