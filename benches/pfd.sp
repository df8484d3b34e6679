* pfd bench: reset width, lock sampler thresholds, pulse guard and UP/DN skew

.param t_per=5n t_ref=2n t_div=2n t_perd=5n n_ref=10000 v_guard=0
.options method=trap

Vdd vdd 0 {vdd}
Vddref vdd_ref 0 {vdd}

* reference and divider clocks, 50 ohm sources with 100 ps edges
Vref ref_src 0 PULSE(0 {vdd} {t_ref} 100p 100p {t_per/2-100p} {t_per} {n_ref})
Rref ref_src ref_in 50
Vdiv div_src 0 PULSE(0 {vdd} {t_div} 100p 100p {t_perd/2-100p} {t_perd})
Rdiv div_src div 50

* Start: both clocks sit low until their first edge (1.7 ns at the earliest) and the
* clear holds the detector's and the samplers' flip-flops reset through the operating
* point and the first 1.5 ns, so no solver setting is needed to find the point.
Vclr clr_src 0 PWL(0 {vdd} 1.5n {vdd} 1.6n 0)
Rclr clr_src clr 1k
Vguard guard_src 0 {v_guard}
Rguard guard_src guard 1k

Xrefbuf ref_in ref vdd_ref 0 refbuf
Xpfd ref div clr guard up upb dn dnb lock_hit vdd 0 pfd

* loads: logic clock root on ref, pump switch gates on the outputs, logic input on lock_hit
XLref ref 0 cparasitic c=5f
XLup up 0 cparasitic c=15f
XLupb upb 0 cparasitic c=15f
XLdn dn 0 cparasitic c=15f
XLdnb dnb 0 cparasitic c=15f
XLhit lock_hit 0 cparasitic c=3f

.control
set num_threads=1

* Bench blocks runs the deck in three processes, set on the command line (ngspice -D
* part=N): the zero-error and guard runs (part 1), and the phase walk's divider-leading
* half (part 2, -300 to 0 ps) and reference-leading half (part 3, 0 to +300 ps). With no
* part the deck runs all of it, the walk in one run.
if $?part
  let runpart = $part
else
  let runpart = 0
end

* A transient that stops early or a measure that finds nothing marks its part bad, and a
* bad part prints no figures. The flags are variables, as a vector made in one run's plot
* is not seen after the next tran. Each measured vector is set to -1 first, because a
* failed meas keeps the old value.

* align the divider with ref at the detector pins
tran 2p 10n 0 10p
let t_last = 0
let t_last = time[length(time)-1]
if t_last < 9.99n
  echo "pfd: the alignment run stopped early"
  set bad_zero
  set bad_walk
  set bad_guard
end
let vh = v(vdd)[0]/2
set vh = "$&vh"
let vdd_level = v(vdd)[0]
set vdd_level = "$&vdd_level"
let a_ref = -1
let a_div = -1
meas tran a_ref when v(ref)=$vh rise=1
meas tran a_div when v(div)=$vh rise=1
if a_ref < 0 or a_div < 0
  echo "pfd: no first clock edge in the alignment run"
  set bad_zero
  set bad_walk
  set bad_guard
end
let t_aligned = 2n + a_ref - a_div
set t_aligned = "$&t_aligned"

if runpart = 0 or runpart = 1
* zero phase error, guard high as in lock
alterparam t_div = $t_aligned
alterparam v_guard = $vdd_level
reset
tran 2p 70n 0 10p
let t_last = 0
let t_last = time[length(time)-1]
if t_last < 69.99n
  echo "pfd: the zero-error run stopped early"
  set bad_zero
end
let hits = 0
let k = 3
while k <= 12
  let z_ref = -1
  meas tran z_ref when v(ref)=$vh rise=$&k
  let t_probe = z_ref + 2.5n
  let z_hit = -1
  meas tran z_hit find v(lock_hit) at=$&t_probe
  if z_ref < 0 or z_hit < -0.5
    set bad_zero
  end
  if z_hit > $vh
    let hits = hits + 1
  end
  let k = k + 1
end
let r_ref = -1
let r_div = -1
let r_up_on = -1
let r_up_off = -1
let r_dn_on = -1
let r_dn_off = -1
meas tran r_ref when v(ref)=$vh rise=8
meas tran r_div when v(div)=$vh rise=8
meas tran r_up_on when v(up)=$vh rise=8
meas tran r_up_off when v(up)=$vh fall=8
meas tran r_dn_on when v(dn)=$vh rise=8
meas tran r_dn_off when v(dn)=$vh fall=8
if r_ref < 0 or r_div < 0 or r_up_on < 0 or r_up_off < 0 or r_dn_on < 0 or r_dn_off < 0
  set bad_zero
end
let reset_ps = 1e12 * ((r_up_off - r_up_on) + (r_dn_off - r_dn_on)) / 2
let skew_on = 1e12 * ((r_up_on - r_ref) - (r_dn_on - r_div))
let skew_off = 1e12 * (r_up_off - r_dn_off)
let skew_ps = abs(skew_on)
if abs(skew_off) > skew_ps
  let skew_ps = abs(skew_off)
end
set reset_ps = "$&reset_ps"
let t_a = -1
let t_b = -1
meas tran t_a when v(ref)=$vh rise=3
meas tran t_b when v(ref)=$vh rise=13
if t_a < 0 or t_b < 0
  set bad_zero
end
let i_pfd = 1
let i_ref = 1
meas tran i_pfd avg i(vdd) from=$&t_a to=$&t_b
meas tran i_ref avg i(vddref) from=$&t_a to=$&t_b
if i_pfd > 0.5 or i_ref > 0.5
  set bad_zero
end
let pfd_ua = -1e6 * i_pfd
let refbuf_ua = -1e6 * i_ref
set pfd_ua = "$&pfd_ua"
set refbuf_ua = "$&refbuf_ua"
set hit_zero = "$&hits"
set skew_ps = "$&skew_ps"
let width_up = 1e12 * (r_up_off - r_up_on)
let width_dn = 1e12 * (r_dn_off - r_dn_on)
set width_up = "$&width_up"
set width_dn = "$&width_dn"
end

if runpart = 0 or runpart = 2 or runpart = 3
* phase error walking from -300 ps to +300 ps in 10 ps steps, which covers the rows' 50 to
* 300 ps; a half walk takes 31 of the 61 steps
* (the step count is a variable, as a vector made here is not seen after the next tran)
let w_from = -300p
set w_steps = 61
let w_stop = 315n
if runpart = 2
  set w_steps = 31
  let w_stop = 165n
end
if runpart = 3
  let w_from = 0
  set w_steps = 31
  let w_stop = 165n
end
let t_start = $t_aligned + w_from
set walk_stop = "$&w_stop"
alterparam t_div = $&t_start
alterparam t_perd = 5.01n
alterparam v_guard = 0
reset
tran 2p $&w_stop 0 10p
let t_last = 0
let t_last = time[length(time)-1]
if t_last < $walk_stop - 10p
  echo "pfd: the phase walk stopped early"
  set bad_walk
end
let lead = 1
let lag = 1
* each change of lock_hit, timed from the reference edge of its cycle; a change is
* looked for only when the read level differs from the last one, so no measure fails
let change_min = 1
let change_max = -1
let last_hit = 0
let last_probe = 1.6n
let k = 1
while k <= $w_steps
  let s_ref = -1
  let s_div = -1
  meas tran s_ref when v(ref)=$vh rise=$&k
  meas tran s_div when v(div)=$vh rise=$&k
  let error = s_div - s_ref
  let t_first = s_ref
  let t_probe = s_ref + 2.5n
  if error < 0
    let t_first = s_div
    let t_probe = s_div + 2.5n
  end
  let s_hit = -1
  meas tran s_hit find v(lock_hit) at=$&t_probe
  if s_ref < 0 or s_div < 0 or s_hit < -0.5
    set bad_walk
  end
  if s_hit > $vh
    if error > 0
      if error < lead
        let lead = error
      end
    else
      if -error < lag
        let lag = -error
      end
    end
  end
  let now_hit = 0
  if s_hit > $vh
    let now_hit = 1
  end
  if now_hit <> last_hit
    let s_change = -1
    meas tran s_change when v(lock_hit)=$vh cross=1 td=$&last_probe
    if s_change < t_first or s_change > t_probe
      set bad_walk
    end
    let change = s_change - s_ref
    if change < change_min
      let change_min = change
    end
    if change > change_max
      let change_max = change
    end
  end
  let last_hit = now_hit
  let last_probe = t_probe
  let k = k + 1
end
let hit_lead_ps = 1e12 * lead
let hit_lag_ps = 1e12 * lag
set hit_lead_ps = "$&hit_lead_ps"
set hit_lag_ps = "$&hit_lag_ps"
let change_min_ns = 1e9 * change_min
let change_max_ns = 1e9 * change_max
set change_min_ns = "$&change_min_ns"
set change_max_ns = "$&change_max_ns"
end

if runpart = 0 or runpart = 1
* reference stops after its fourth edge, guard high
alterparam t_div = $t_aligned
alterparam t_perd = 5n
alterparam n_ref = 4
alterparam v_guard = $vdd_level
reset
tran 2p 40n 0 10p
let t_last = 0
let t_last = time[length(time)-1]
if t_last < 39.99n
  echo "pfd: the guard run stopped early"
  set bad_guard
end
let g_div = -1
meas tran g_div when v(div)=$vh rise=5
let g_off = -1
meas tran g_off when v(dn)=$vh fall=1 td=$&g_div
if g_div < 0 or g_off < 0
  set bad_guard
end
let guard_ns = 1e9 * (g_off - g_div)
let t_hold = g_off + 0.5n
let g_hold = -1
let g_up = -1
meas tran g_hold max v(dn) from=$&t_hold to=40n
meas tran g_up max v(up) from=$&t_hold to=40n
if g_hold < -0.5 or g_up < -0.5
  set bad_guard
end
set guard_ns = "$&guard_ns"
set guard_hold = "$&g_hold"
end

if runpart = 0 or runpart = 1
  if $?bad_zero = 0
    echo "reset_ps = $reset_ps"
    echo "reset_up_ps = $width_up"
    echo "reset_dn_ps = $width_dn"
    echo "hit_zero = $hit_zero"
  else
    echo "pfd: zero-error run failed, no figures"
  end
end
if runpart = 0 or runpart = 2 or runpart = 3
  if $?bad_walk = 0
    if runpart = 0 or runpart = 3
      echo "hit_lead_ps = $hit_lead_ps"
    end
    if runpart = 0 or runpart = 2
      echo "hit_lag_ps = $hit_lag_ps"
    end
    if $change_max_ns > 0
      echo "hit_change_min_ns = $change_min_ns"
      echo "hit_change_max_ns = $change_max_ns"
    else
      echo "pfd: lock_hit did not change in the walk"
    end
  else
    echo "pfd: phase walk failed, no figures"
  end
end
if runpart = 0 or runpart = 1
  if $?bad_guard = 0
    echo "guard_ns = $guard_ns"
    echo "guard_hold_v = $guard_hold"
  else
    echo "pfd: guard run failed, no figures"
  end
  if $?bad_zero = 0
    echo "up_dn_skew_ps = $skew_ps"
    echo "pfd_ua = $pfd_ua"
    echo "refbuf_ua = $refbuf_ua"
  end
end
.endc

.end
