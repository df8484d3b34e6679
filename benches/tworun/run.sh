#!/usr/bin/env bash
# Loop bench in two runs: behavioural oscillator and dividers while settling, then ten cycles on transistors
set -e -o pipefail

fail() { echo "error: $*" >&2; exit 1; }

# Seconds of user plus system time from the second line of bash's `times`
cpu_seconds() {
  awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f\n", u[1]*60 + u[2] + s[1]*60 + s[2] }' "$1"
}

# Control pins held at a rail through 100 ohm: name and level pairs
control_lines() {
  echo "$@" | xargs -n 2 | while read -r name level; do
    if [ "$level" = 1 ]; then echo "R$name ctl_hi $name 100"; else echo "R$name 0 $name 100"; fi
  done
}

# One figure from a log or figure file, or fail
figure() {
  local value
  value=$(grep -iE "^$1 = -?[0-9.]+(e[-+]?[0-9]+)?\$" "$2" | tail -1 | awk '{ print $3 }' || true)
  [ -n "$value" ] || fail "no $1 in $2"
  echo "$value"
}

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# Runs one deck with its own CPU count, in the background when asked
simulate() {
  local name=$1
  ( cd "$SIGNOFF_DIR"
    set +e
    PDK=ihp-sg13g2 ngspice -b "$name.sp" > "$name.log" 2>&1
    echo $? > "$name.rc"
    times > "$name.times" )
}

check_run() {
  local name=$1
  [ "$(cat "$SIGNOFF_DIR/$name.rc")" = 0 ] || fail "ngspice failed on $name.sp, see $SIGNOFF_DIR/$name.log"
  if grep -qiE '^(error|.*fatal)|measure .* failed' "$SIGNOFF_DIR/$name.log"; then
    fail "$name.sp did not complete, see $SIGNOFF_DIR/$name.log"
  fi
}

# Control block shared by the two loop runs. The run stops at tlook, takes the
# divider period from the last two divider edges, places the reference so that
# its first edge after release leads the predicted divider edge by the preset
# error, and resumes. The reference source and the detector clear only change
# after tlook, so the stopped run is the same circuit as a fresh one would be.
loop_control() {
  local saves=$1 div=$2 ref=$3 vctrl=$4 tlook=$5 cycles=$6 error=$7 delay=$8 out=$9 step=${10}
  cat <<END
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save $saves
stop when time > ${tlook}
tran 1p $(calc "$tlook + 16e-9 + $cycles*5e-9") 0 ${step}
let div_a = -1
let div_b = -1
meas tran div_a when $div=$vhalf rise=last
let search_end = div_a - 2.5e-9
set search_end = "\$&search_end"
meas tran div_b when $div=$vhalf rise=last to=\$search_end
let period = div_a - div_b
let steps = floor(($tlook + 6.5e-9 - div_a)/period) + 1
let target = div_a + steps*period
let tref = target - $error - $delay - 5e-9
let trel = tref + 2.5e-9
let tclr = trel + 100e-12
let tend = trel + $cycles*5e-9 + 1e-9
echo place_period_s = \$&period
echo place_target_s = \$&target
set tref = "\$&tref"
set trel = "\$&trel"
set tclr = "\$&tclr"
set tend = "\$&tend"
alter @vref[pulse] = [ 0 $SIGNOFF_VDD \$tref 100p 100p 2.4n 5n ]
alter @vclr[pulse] = [ $SIGNOFF_VDD 0 \$trel 100p 100p 1 2 ]
delete all
stop when time > \$tend
resume

let ref_rel = -1
let div_rel = -1
meas tran ref_rel when $ref=$vhalf rise=1 from=\$trel
meas tran div_rel when $div=$vhalf rise=1 from=\$trel
let preset = (div_rel - ref_rel)*1e12
echo preset_error_ps = \$&preset
echo release_s = \$trel
let vlast = -1
let tavg = tend - 50e-9
set tavg = "\$&tavg"
meas tran vlast avg $vctrl from=\$tavg to=\$tend
echo final_vctrl_v = \$&vlast
wrdata $out $saves
quit
.endc
.end
END
}

# The operating points of the divider and ten-cycle decks are fragile with the bias block's
# reference and the regenerative 2/3 cells: gmin and source stepping fail for some solver
# settings and not for others, at no fixed pattern over the corners. A 20 ps probe of the
# deck tries the settings in a fixed order, and the first that finds the point is kept for
# the run (NAME_op_setting, 1 for the default).
op_start() {
  local name=$1 setting index=0
  for setting in "" "gmin=1e-10" "klu gmin=1e-10" "klu"; do
    index=$((index + 1))
    echo "${setting:+.options $setting}" > "${name}_op.spice"
    { sed '/^\.control/,$d' "$name.sp"
      printf '.control\nset num_threads=1\ntran 1p 20p\nquit\n.endc\n.end\n'; } > "${name}_probe.sp"
    PDK=ihp-sg13g2 ngspice -b "${name}_probe.sp" > "${name}_probe.log" 2>&1 || continue
    if ! grep -qiE 'op failed|could not be simulated|simulation\(s\) aborted' "${name}_probe.log"; then
      echo "$index" > "${name}_op.setting"
      return 0
    fi
  done
  echo "no solver setting finds the operating point of $name.sp, see ${name}_probe.log" > "$name.log"
  echo 1 > "$name.rc"
  return 1
}

main() {
  root=$(cd "$(dirname "$0")/../.." && pwd)
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
  tsmeasure=${TSMEASURE:-$root/build/measure/tsmeasure}
  [ -x "$tsmeasure" ] || fail "$tsmeasure is not built"
  mkdir -p "$SIGNOFF_DIR"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$SIGNOFF_DIR/.spiceinit"

  # Preset band, trim and Vctrl per corner
  source "$root/benches/loop/presets.sh"
  loop_presets "$SIGNOFF_CORNER" || fail "no preset for corner $SIGNOFF_CORNER"

  # Run lengths in reference cycles after release, and the preset errors
  settle_cycles=${SETTLE_CYCLES:-100}
  incycle_cycles=10
  settle_error=100e-12
  incycle_error=20e-12
  tmax=3.3p
  # With no tank in the settling run the step is set by the detector and pump edges. Against
  # 3.3 ps, 10 ps moved no offset of the first nine cycles at tt by more than 0.3 ps, at half the CPU.
  settle_tmax=10p
  fref=200e6
  ftarget=$(calc "30*$fref")
  vdd=$SIGNOFF_VDD
  vhalf=$(calc "$vdd/2")

  controls="en 1 park 0 hiz 0 guard 0 out_en 1 out_half 0"
  for bit in 0 1 2 3; do
    controls+=" b$bit $(( (band >> bit) & 1 )) t$bit $(( (trim >> bit) & 1 ))"
  done
  controls=$(control_lines $controls)
  kick=".ic v(vco_p)=$(calc "$vdd + 0.1") v(vco_n)=$(calc "$vdd - 0.1")"
  cd "$SIGNOFF_DIR"

  # Oscillator fit

  step=0.06
  points="$(calc "$vctrl - $step") $vctrl $(calc "$vctrl + $step")"
  {
    echo "Oscillator fit for the two-run loop bench"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".options method=trap"
    cat <<END
.param vc=$vctrl

Vdd VDD 0 {vdd}
Vctl ctl_hi 0 {vdd}
$controls
Xbias en vbn vbg VDD 0 bias

* control voltage through a copy of R3
Vc vc_src 0 {vc}
XR3 vc_src vctrl 0 rppd w=2u l=38.2u

* oscillator with its loads in pll_core
* The first 2/3 cell's input is an estimated 20 fF.
Xvco vctrl b0 b1 b2 b3 vbg vco_p vco_n VDD 0 vco
Xdiv2 vco_p vco_n vbn d2_p d2_n VDD 0 div2_cml
XLd2p d2_p 0 cparasitic c=20f
XLd2n d2_n 0 cparasitic c=20f
Xoutbuf vco_p vco_n d2_p d2_n d2_p d2_n 0 out_en out_half en vbn clk_p clk_n gate_closed VDD 0 outbuf
XLgc gate_closed 0 cparasitic c=5f
XSp clk_p 0 cap_cmim w=5.77u l=5.77u
XSn clk_n 0 cap_cmim w=5.77u l=5.77u
XWp clk_p 0 cparasitic c=20f
XWn clk_n 0 cparasitic c=20f
$kick

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
END
    index=0
    for point in $points; do
      cat <<END
alterparam vc = $point
reset
save v(vco_p) v(vco_n)
tran 1p 12n 0 $tmax
wrdata vcofit$index.txt v(vco_p) v(vco_n)
destroy all
END
      index=$((index + 1))
    done
    printf 'quit\n.endc\n.end\n'
  } > vcofit.sp
  simulate vcofit
  check_run vcofit

  # Frequency over 8 to 12 ns, after most of the gate-bias drift
  freqs=()
  for index in 0 1 2; do
    "$tsmeasure" freq --file vcofit$index.txt --signal 'v(vco_p)' --signaln 'v(vco_n)' \
      --from 8e-9 --to 12e-9 > vcofit$index.fig
    freqs+=("$(figure freq_ghz vcofit$index.fig)")
  done
  read -r swing_hi swing_lo <<< "$(awk 'NR > 1 && $1 >= 8e-9 { if (n++ == 0) { hi = $2; lo = $2 } if ($2 > hi) hi = $2; if ($2 < lo) lo = $2 }
    END { print hi, lo }' vcofit1.txt)"
  amp=$(calc "($swing_hi - $swing_lo)/2")
  vcm=$(calc "($swing_hi + $swing_lo)/2")

  # Quadratic through the three points, around the preset Vctrl
  read -r f0 gain curve vlock kvco <<< "$(awk -v fm="${freqs[0]}" -v f0="${freqs[1]}" -v fp="${freqs[2]}" \
      -v h="$step" -v ft="$ftarget" -v vp="$vctrl" 'BEGIN {
    f0 *= 1e9; fm *= 1e9; fp *= 1e9
    b = (fp - fm)/(2*h); c = (fp - 2*f0 + fm)/(2*h*h)
    d = f0 - ft; disc = b*b - 4*c*d
    if (b <= 0 || disc < 0) { print "none"; exit }
    x = -2*d/(b + sqrt(disc))
    printf "%.6e %.6e %.6e %.5f %.6e\n", f0, b, c, vp + x, b + 2*c*x }')"
  [ -n "$kvco" ] || fail "the oscillator fit has no 6 GHz point near $vctrl V (${freqs[*]} GHz)"
  awk -v v="$vlock" 'BEGIN { exit !(v > 0.3 && v < 0.85) }' || fail "6 GHz needs Vctrl = $vlock V, out of the pump's window"

  # Divider and reference buffer delays

  {
    echo "Divider and reference buffer delays for the two-run loop bench"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".options method=trap"
    echo ".include divfit_op.spice"
    cat <<END

Vdd VDD 0 {vdd}
Vctl ctl_hi 0 {vdd}
$controls
Xbias en vbn vbg VDD 0 bias

* tank stand-in at the fitted swing, 100 ohm a side
VTP tp 0 dc $vcm sin($vcm $amp $ftarget 0 0 0)
VTN tn 0 dc $vcm sin($vcm $amp $ftarget 0 0 180)
RTP tp vco_p 100
RTN tn vco_n 100

* chain as wired in pll_core
Xdiv2 vco_p vco_n vbn d2_p d2_n VDD 0 div2_cml
Xdiv23a d2_p d2_n VDD mod_a_p mod_a_n vbn d3a_p d3a_n mod_spare_p mod_spare_n VDD 0 div23_cml
Xdiv23b d3a_p d3a_n VDD mod_b_p mod_b_n vbn d3b_p d3b_n mod_a_p mod_a_n VDD 0 div23_cml
Xcml2cmos d3b_p d3b_n vbn d3b_cmos VDD 0 cml2cmos
Xdiv23c d3b_cmos VDD VDD div_clk mod_b_p mod_b_n VDD 0 div23_cmos

* reference through 50 ohm with 100 ps edges, first edge at 4 ns
Vref ref_src 0 pulse(0 {vdd} 4n 100p 100p 2.4n 5n)
Rref ref_src ref_in 50
Xrefbuf ref_in ref_clk VDD 0 refbuf

* both clocks loaded by the detector, held clear, and the logic
Xpfd ref_clk div_clk ctl_hi guard up upb dn dnb lock_hit VDD 0 pfd
XCref ref_clk 0 cparasitic c=10f
XCdiv div_clk 0 cparasitic c=10f
XClh lock_hit 0 cparasitic c=5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vco_p) v(vco_n) v(d2_p) v(d2_n) v(d3a_p) v(d3a_n) v(d3b_p) v(d3b_n) v(d3b_cmos) v(div_clk) v(ref_clk)
tran 1p 22n 0 $tmax
let t_div = -1
let t_prev = -1
let t_cmos = -1
let t_d3b = -1
let t_d3a = -1
let t_d2 = -1
let t_in = -1
let t_ref = -1

* one divider edge, walked back a stage at a time to the tank edge that caused it
meas tran t_div when v(div_clk)=$vhalf rise=last
let before = t_div - 2.5e-9
set before = "\$&before"
meas tran t_prev when v(div_clk)=$vhalf rise=last to=\$before
set before = "\$&t_div"
meas tran t_cmos when v(d3b_cmos)=$vhalf rise=last to=\$before
set before = "\$&t_cmos"
meas tran t_d3b when v(d3b_p)=v(d3b_n) rise=last to=\$before
set before = "\$&t_d3b"
meas tran t_d3a when v(d3a_p)=v(d3a_n) rise=last to=\$before
set before = "\$&t_d3a"
meas tran t_d2 when v(d2_p)=v(d2_n) rise=last to=\$before
set before = "\$&t_d2"
meas tran t_in when v(vco_p)=v(vco_n) fall=last to=\$before
let div_period = t_div - t_prev
let div_delay = t_div - t_in
echo div_period_s = \$&div_period
echo div_delay_s = \$&div_delay

meas tran t_ref when v(ref_clk)=$vhalf rise=2
let ref_delay = t_ref - 9.05e-9
echo ref_delay_s = \$&ref_delay
quit
.endc
.end
END
  } > divfit.sp
  op_start divfit && simulate divfit
  check_run divfit
  div_period=$(figure div_period_s divfit.log)
  div_delay=$(figure div_delay_s divfit.log)
  ref_delay=$(figure ref_delay_s divfit.log)
  awk -v p="$div_period" -v f="$ftarget" 'BEGIN { exit !(p*f > 29.9 && p*f < 30.1) }' ||
    fail "the divider chain gave a period of $div_period s at $ftarget Hz"
  awk -v d="$div_delay" 'BEGIN { exit !(d > 0 && d < 2e-9) }' || fail "divider delay $div_delay s is not plausible"
  # The walk-back ends on a falling tank edge, so the rising edge the model counts from is half a cycle earlier.
  delay_cycles=$(calc "$div_delay*$ftarget + 0.5")
  fit_cpu=$(calc "$(cpu_seconds vcofit.times) + $(cpu_seconds divfit.times)")

  # Settling run: behavioural oscillator and dividers, the rest on transistors

  loads="* logic inputs and the sampler's buffer
XCref ref_clk 0 cparasitic c=10f
XCdiv div_clk 0 cparasitic c=10f
XClh lock_hit 0 cparasitic c=5f
XClo vlo 0 cparasitic c=5f
XChi vhi 0 cparasitic c=5f"
  sources="* reference, 200 MHz through 50 ohm with 100 ps edges, idle until placed
Vref ref_src 0 pulse(0 $vdd 1 100p 100p 2.4n 5n)
Rref ref_src ref_in 50

* detector held clear until release
Vclr clr_src 0 pulse($vdd 0 1 100p 100p 1 2)
Rclr clr_src pfd_clr 100"

  {
    echo "Loop settling with behavioural oscillator and dividers"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".options method=trap"
    cat <<END

* Oscillator fitted at this corner, f = f0 + gain (v - v0) + curve (v - v0)^2.
* The integrator holds only the phase in cycles away from ${ftarget} Hz, so the step
* control sees the phase error itself. Nothing here runs at the tank's rate.
.subckt tw_vco vctrl phase VSS
Bdev VSS phase i = $f0 + $gain*(v(vctrl) - $vctrl) + $curve*(v(vctrl) - $vctrl)^2 - $ftarget
Cdev phase VSS 1
Rdev phase VSS 1e12
* varactor channels and wire, estimated
XCv vctrl VSS cap_cmim w=10u l=10u
.ends tw_vco

* Divide by 30 with the chain's fitted delay. The output rises when the tank's
* cycle count, taken $delay_cycles cycles back, passes a multiple of 30.
.subckt tw_div30 phase out VDD VSS
Bout drive VSS v = v(VDD)/2*(1 + tanh(50*sin(2*pi*($fref*time + (v(phase) - $delay_cycles)/30))))
Rout drive out 100
.ends tw_div30

Vdd VDD 0 {vdd}
Vctl ctl_hi 0 {vdd}

$sources

$controls

* transistor blocks, wired as in pll_core
Xbias en vbn vbg VDD 0 bias
Xrefbuf ref_in ref_clk VDD 0 refbuf
Xpfd ref_clk div_clk pfd_clr guard up upb dn dnb lock_hit VDD 0 pfd
Xcp up upb dn dnb hiz t0 t1 t2 t3 vbn cp VDD 0 cp
Xlpf cp vctrl park VDD 0 lpf
Xvmon vctrl vbn vlo vhi VDD 0 vmon

* behavioural blocks
Xvco vctrl phase 0 tw_vco
Xdiv phase div_clk VDD 0 tw_div30

* gates of the oscillator tails and the divider and buffer tails on the bias rails
XLbg 0 vbg 0 0 sg13_lv_nmos w=2u l=0.5u m=450
XLbn 0 vbn 0 0 sg13_lv_nmos w=2u l=0.5u m=262

$loads

* filter preset at the fitted 6 GHz point, so the run settles a phase step alone,
* and the model's phase from zero (it has no DC solution of its own)
.ic v(cp)=$vlock v(vctrl)=$vlock v(xlpf.nc1)=$vlock v(phase)=0

END
    loop_control "v(ref_clk) v(div_clk) v(up) v(dn) v(vctrl) i(vdd)" \
      "v(div_clk)" "v(ref_clk)" "v(vctrl)" 12e-9 "$settle_cycles" "$settle_error" "$(calc "$ref_delay + 50e-12")" settle.txt "$settle_tmax"
  } > settle.sp

  # Ten cycles on transistors, started at the Vctrl the settling run converges to

  {
    echo "Ten reference cycles of the loop on transistors, started in lock"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".options method=trap"
    echo ".include incycle_op.spice"
    cat <<END

* the controls have their own source, so i(vdd) is the core alone
Vdd VDD 0 {vdd}
Vctl ctl_hi 0 {vdd}

$sources

$controls

Xcore ref_in ref_clk div_clk lock_hit vlo vhi en b0 b1 b2 b3 t0 t1 t2 t3 park hiz pfd_clr guard
+ out_en out_half clk_p clk_n gate_closed VDD 0 pll_core

$loads
XSp clk_p 0 cap_cmim w=5.77u l=5.77u
XSn clk_n 0 cap_cmim w=5.77u l=5.77u
XWp clk_p 0 cparasitic c=20f
XWn clk_n 0 cparasitic c=20f

.ic v(xcore.cp)=$vlock v(xcore.vctrl)=$vlock v(xcore.xlpf.nc1)=$vlock
.ic v(xcore.vco_p)=$(calc "$vdd + 0.1") v(xcore.vco_n)=$(calc "$vdd - 0.1")

* each 2/3 cell starts from one of its states
.nodeset v(xcore.d3a_p)={vdd} v(xcore.d3a_n)={vdd-0.5} v(xcore.d3b_p)={vdd} v(xcore.d3b_n)={vdd-0.5}
.nodeset v(xcore.mod_a_p)={vdd} v(xcore.mod_a_n)={vdd-0.5} v(xcore.mod_b_p)={vdd} v(xcore.mod_b_n)={vdd-0.5}

END
    loop_control "v(ref_clk) v(div_clk) v(xcore.vco_p) v(xcore.vco_n) v(xcore.up) v(xcore.dn) v(xcore.vctrl) i(vdd)" \
      "v(div_clk)" "v(ref_clk)" "v(xcore.vctrl)" 14e-9 "$incycle_cycles" "$incycle_error" "$(calc "$ref_delay + 50e-12")" incycle.txt "$tmax"
  } > incycle.sp

  # The two runs are independent, one thread each
  rm -f settle.txt incycle.txt settle.rc incycle.rc
  simulate settle &
  settle_job=$!
  { op_start incycle && simulate incycle; } &
  incycle_job=$!
  wait "$settle_job" || true
  wait "$incycle_job" || true
  check_run settle
  check_run incycle
  [ -s settle.txt ] && [ -s incycle.txt ] || fail "a loop run wrote no waveforms"

  "$tsmeasure" lock --file settle.txt --ref 'v(ref_clk)' --div 'v(div_clk)' \
    --up 'v(up)' --dn 'v(dn)' \
    --supply 'i(vdd)' --vdd "$vdd" --cycles 10 --release "$(figure release_s settle.log)" --expect up \
    > settle.fig
  "$tsmeasure" lock --file incycle.txt --ref 'v(ref_clk)' --div 'v(div_clk)' \
    --osc 'v(xcore.vco_p)' --oscn 'v(xcore.vco_n)' --up 'v(xcore.up)' --dn 'v(xcore.dn)' \
    --supply 'i(vdd)' --vdd "$vdd" --ratio 30 --cycles 10 --release "$(figure release_s incycle.log)" --expect up \
    > incycle.fig

  settle_vctrl=$(figure final_vctrl_v settle.log)
  awk -v a="$settle_vctrl" -v b="$vlock" 'BEGIN { d = a - b; exit !(d < 0.02 && d > -0.02) }' ||
    fail "the settling run ended at $settle_vctrl V, not near the fitted lock point $vlock V"

  cat <<END
fit_f0_ghz = $(calc "$f0/1e9")
fit_kvco_mhz_v = $(calc "$kvco/1e6")
fit_vlock_v = $vlock
fit_div_delay_ps = $(calc "$div_delay*1e12")
fit_ref_delay_ps = $(calc "$ref_delay*1e12")
fit_cpu_s = $fit_cpu
lock_error_ps = $(figure lock_error_ps settle.fig)
settle_preset_error_ps = $(figure preset_error_ps settle.log)
settle_vctrl_v = $settle_vctrl
settle_cpu_s = $(cpu_seconds settle.times)
count_error = $(figure count_error incycle.fig)
correction_sign = $(figure correction_sign incycle.fig)
power_mw = $(figure power_mw incycle.fig)
incycle_preset_error_ps = $(figure preset_error_ps incycle.log)
incycle_cpu_s = $(cpu_seconds incycle.times)
divfit_op_setting = $(cat divfit_op.setting)
incycle_op_setting = $(cat incycle_op.setting)
END
}

# One line, so that bash has read all of it before a long run starts
main "$@"; exit
