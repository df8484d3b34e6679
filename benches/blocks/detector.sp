blocks: detector and pump, net charge per cycle against phase error
.include header.spice
.include netlist.spice
.include levels.spice

Vdd vdd 0 {vdd}
Xbias vdd vbn vbg vdd 0 bias
.include bias_ic.spice

* Reference and divider clocks from 50 ohm with 100 ps edges, each through a copy of
* the reference buffer, so both reach the detector with the same edge and delay.
* After one cycle at zero error the divider edges are placed -100, -60, -30, -20, -12,
* -6, -3, 0, 3, 6, 12, 20, 30, 60 and 100 ps from the reference edges (positive: divider
* late), in rising order, so that each cycle follows one much like it, as in a settling loop.
Vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
Rref ref_src ref_in 50
Xrefbuf ref_in ref_clk vdd 0 refbuf
Vdiv div_src 0 pwl(0 0
+ 2000p 0 2100p {vdd} 4500p {vdd} 4600p 0
+ 6900p 0 7000p {vdd} 9400p {vdd} 9500p 0
+ 11940p 0 12040p {vdd} 14440p {vdd} 14540p 0
+ 16970p 0 17070p {vdd} 19470p {vdd} 19570p 0
+ 21980p 0 22080p {vdd} 24480p {vdd} 24580p 0
+ 26988p 0 27088p {vdd} 29488p {vdd} 29588p 0
+ 31994p 0 32094p {vdd} 34494p {vdd} 34594p 0
+ 36997p 0 37097p {vdd} 39497p {vdd} 39597p 0
+ 42000p 0 42100p {vdd} 44500p {vdd} 44600p 0
+ 47003p 0 47103p {vdd} 49503p {vdd} 49603p 0
+ 52006p 0 52106p {vdd} 54506p {vdd} 54606p 0
+ 57012p 0 57112p {vdd} 59512p {vdd} 59612p 0
+ 62020p 0 62120p {vdd} 64520p {vdd} 64620p 0
+ 67030p 0 67130p {vdd} 69530p {vdd} 69630p 0
+ 72060p 0 72160p {vdd} 74560p {vdd} 74660p 0
+ 77100p 0 77200p {vdd} 79600p {vdd} 79700p 0)
Rdiv div_src div_in 50
Xdivbuf div_in div_clk vdd 0 refbuf

* detector cleared for the first 1.5 ns, guard low
Vclr clr_src 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
Rclr clr_src clr 1k
Rguard 0 guard 1k
Xpfd ref_clk div_clk clr guard up upb dn dnb lock_hit vdd 0 pfd
XLhit lock_hit 0 cparasitic c=5f

* pump at trim 8 into the filter, held at VDD/2 by a 1 Mohm rppd
Rlo 0 lo 100
Rhi vdd hi 100
Xcp up upb dn dnb lo lo lo lo hi vbn cpo vdd 0 cp
Vam cpo cp 0
Xlpf cp vctrl lo vdd 0 lpf
Vhold hold 0 {vdd/2}
Xrh cp hold 0 rppd w=0.5u l=1900u
.ic v(cp)={vdd/2} v(vctrl)={vdd/2} v(xlpf.nc1)={vdd/2}

.options method=trap
.control
set num_threads=1
save v(vdd) v(ref_clk) v(div_clk) i(vam)
tran 2p 81n 0 10p
let vh = v(vdd)[0]/2
set vh = "$&vh"

* charge into the filter over each cycle, 2 ns before to 3 ns after the reference edge
let cycles = 15
let missing = 0
let error_ps = vector(15)
let charge_fc = vector(15)
let k = 0
while k < cycles
  let kk = k + 2
  let e_ref = -1
  let e_div = -1
  let q = 0
  meas tran e_ref when v(ref_clk)=$vh rise=$&kk
  meas tran e_div when v(div_clk)=$vh rise=$&kk
  if e_ref < 0 or e_div < 0
    let missing = missing + 1
  end
  let q_from = e_ref - 2e-9
  let q_to = e_ref + 3e-9
  meas tran q integ i(vam) from=$&q_from to=$&q_to
  let error_ps[k] = (e_div - e_ref)*1e12
  let charge_fc[k] = q*1e15
  let k = k + 1
end
print error_ps charge_fc

* charge at zero error, between the two nearest samples
let k0 = 0
let k = 0
while k < cycles - 1
  if error_ps[k] <= 0 and error_ps[k+1] > 0
    let k0 = k
  end
  let k = k + 1
end
let ea = error_ps[k0]
let eb = error_ps[k0+1]
let q0 = charge_fc[k0] + (charge_fc[k0+1] - charge_fc[k0])*(0 - ea)/(eb - ea)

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

let gain_up_ua = 1000*gain_up
let gain_dn_ua = 1000*gain_dn
let pfd_dead_zone_ps = dead
echo "detector_missing_edges = $&missing"
echo "detector_trim = 8"
echo "pfd_dead_zone_ps = $&pfd_dead_zone_ps"
echo "detector_charge0_fc = $&q0"
echo "detector_gain_up_ua = $&gain_up_ua"
echo "detector_gain_dn_ua = $&gain_dn_ua"

* Net charge of each cycle less the zero-error charge. Over the DC current of the trim's
* leading side (pump deck) it is the model's detector curve, and the zero-error charge
* over the mean DC current is its static offset.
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
