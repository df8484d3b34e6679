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
* After one cycle at zero error the divider edges are placed -300, -150, -60, -12, -3, 0,
* 3, 12, 60, 150 and 300 ps from the reference edges (positive: divider late), in rising
* order, so that each cycle follows one much like it, as in a settling loop. The 5 ns
* cycle leaves over 4 ns after a 300 ps pulse and its reset.
Vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
Rref ref_src ref_in 50
Xrefbuf ref_in ref_clk vdd 0 refbuf
Vdiv div_src 0 pwl(0 0
+ 2000p 0 2100p {vdd} 4500p {vdd} 4600p 0
+ 6700p 0 6800p {vdd} 9200p {vdd} 9300p 0
+ 11850p 0 11950p {vdd} 14350p {vdd} 14450p 0
+ 16940p 0 17040p {vdd} 19440p {vdd} 19540p 0
+ 21988p 0 22088p {vdd} 24488p {vdd} 24588p 0
+ 26997p 0 27097p {vdd} 29497p {vdd} 29597p 0
+ 32000p 0 32100p {vdd} 34500p {vdd} 34600p 0
+ 37003p 0 37103p {vdd} 39503p {vdd} 39603p 0
+ 42012p 0 42112p {vdd} 44512p {vdd} 44612p 0
+ 47060p 0 47160p {vdd} 49560p {vdd} 49660p 0
+ 52150p 0 52250p {vdd} 54650p {vdd} 54750p 0
+ 57300p 0 57400p {vdd} 59800p {vdd} 59900p 0)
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

* Pump output held at vout, so each curve is the detector and pump at one output voltage.
* The filter's own charge and voltage are the model's part; with the filter on this node
* the walk moved it by up to about 50 mV, and the pump's dump buffer, which follows it with
* a lag of a few ns, then carried part of each cycle's charge into the next ones.
Xcp up upb dn dnb hiz t0 t1 t2 t3 vbn cpo vdd 0 cp
Vam cpo cp 0
Vhold cp 0 {vout}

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
* A 3 ps largest step: at 10 ps the charge of the cycles at -3 and +3 ps was off by
* about 1 fC and the slope near zero read 279 uA against 369 uA at 3 ps (trim 8, 0.42 V,
* tt); at 5 ps it read 391 uA, with the two ratios 0.91 and 0.92 against 0.96 and 0.98.
* A finer step was not run. The eleven points are those the curve and the ratios need.
tran 1p 61n 0 3p
let vh = v(vdd)[0]/2
set vh = "$&vh"

* charge out of the pump over each cycle, 2 ns before to 3 ns after the reference edge
let cycles = 11
let missing = 0
let error_ps = vector(11)
let charge_fc = vector(11)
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

* output voltage the pump saw: the least and greatest of its node over the walk (held)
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
