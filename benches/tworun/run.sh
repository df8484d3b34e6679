#!/usr/bin/env bash
# Loop bench in two runs: behavioural oscillator and dividers while settling, then ten cycles on transistors
set -e -o pipefail

fail() { echo "error: $*" >&2; exit 1; }

# The shared helpers; the ones below replace the shared calc, figure, cpu_seconds and
# simulate for this bench
source "$(dirname "$0")/../lib/figures.sh"

# Seconds of user plus system time from the second line of bash's `times`
cpu_seconds() {
  awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f\n", u[1]*60 + u[2] + s[1]*60 + s[2] }' "$1"
}

# One figure from a log or figure file, or fail
figure() {
  local value
  value=$(grep -iE "^$1 = -?[0-9.]+(e[-+]?[0-9]+)?\$" "$2" | tail -1 | awk '{ print $3 }' || true)
  [ -n "$value" ] || fail "no $1 in $2"
  echo "$value"
}

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# The ten-cycle run goes on in the background while the script fits the divider, so a
# script that stops ends it with every process under it.
incycle_job=
source "$(dirname "$0")/../lib/processes.sh"
source "$(dirname "$0")/../lib/levels.sh"
trap '[ -z "$incycle_job" ] || kill_tree "$incycle_job"' EXIT

# Runs one deck with its own CPU count, then ngspice's options (the -D variables). The run's
# name is the deck's, or another given in from_deck=NAME before the call.
simulate() {
  local name=$1
  shift
  ( cd "$SIGNOFF_DIR"
    set +e
    PDK=ihp-sg13g2 ngspice "$@" -b "${from_deck:-$name}.sp" > "$name.log" 2>&1
    echo $? > "$name.rc"
    times > "$name.times" )
}

check_run() {
  local name=$1
  [ "$(cat "$SIGNOFF_DIR/$name.rc")" = 0 ] || fail "ngspice failed on $name.sp, see $SIGNOFF_DIR/$name.log"
  if grep -qiE '^(error|.*fatal)|measure .* failed' "$SIGNOFF_DIR/$name.log"; then
    fail "$name.sp did not complete, see $SIGNOFF_DIR/$name.log"
  fi
  # a transient that stopped short passes only when the deck ran it again and said so
  ! stopped_short "$SIGNOFF_DIR/$name.log" || fail "$name.sp stopped short, see $SIGNOFF_DIR/$name.log"
  ! start_missed "$SIGNOFF_DIR/$name.log" || fail "a start line of $name.sp names no node, see $SIGNOFF_DIR/$name.log"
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
  settle_look=12e-9
  incycle_look=14e-9
  fref=200e6
  ftarget=$(calc "30*$fref")
  vdd=$SIGNOFF_VDD
  vhalf=$(calc "$vdd/2")

  cd "$SIGNOFF_DIR"

  # Decks, the corner's files under the names the decks include, and their parameters
  for deck in vcofit divfit settle incycle; do
    cp "$root/benches/tworun/$deck.sp" "$deck.sp"
  done
  cp "$root/benches/tworun/controls.spice" "$root/benches/tworun/stand_ins.spice" .
  cp "$root"/benches/lib/*_state.spice "$root/benches/lib/outbuf_on.spice" .
  sed 's/v(/v(xcore./g' div2_state.spice chain_state.spice outbuf_on.spice > core_state.spice
  [ "$SIGNOFF_HEADER" -ef header.spice ] || ln -sf "$SIGNOFF_HEADER" header.spice
  [ "$SIGNOFF_NETLIST" -ef netlist.spice ] || ln -sf "$SIGNOFF_NETLIST" netlist.spice
  write_levels "$root" .
  params=tworun_params.spice
  {
    echo "* Written by benches/tworun/run.sh for corner $SIGNOFF_CORNER"
    for bit in 0 1 2 3; do
      echo ".param band$bit=$(( (band >> bit) & 1 )) trim$bit=$(( (trim >> bit) & 1 ))"
    done
    echo ".param fref=$fref ftarget=$ftarget"
    echo ".param vkick_p=$(calc "$vdd + 0.1") vkick_n=$(calc "$vdd - 0.1")"
  } > $params

  # Every deck starts from the bias block's own operating point at this corner, the ten-cycle
  # deck with the tails' filtered gate at vbg as well.
  cp "$root/benches/blocks/bias_op.sp" bias_op.sp
  simulate bias_op
  check_run bias_op
  bias_point ic "" > bias_ic.spice
  { bias_point ic xcore.
    awk '$2 == "=" && $1 == "vbg" { printf ".ic v(xcore.xvco.vtail)=%s\n", $3 }' bias_op.txt; } > bias_ic_core.spice
  grep -q 'xvco.vtail' bias_ic_core.spice || fail "bias_op.sp gave no vbg"

  # Oscillator fit

  step=0.06
  echo ".param vc_low=$(calc "$vctrl - $step") vc_mid=$vctrl vc_high=$(calc "$vctrl + $step")" >> $params
  # the three points in three processes at once
  local point jobs=()
  for point in 0 1 2; do
    from_deck=vcofit simulate vcofit$point -D tmax=$tmax -D point=$point &
    jobs+=($!)
  done
  for point in 0 1 2; do
    wait "${jobs[$point]}" || true
    check_run vcofit$point
  done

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

  # The fitted oscillator and the tank swing complete the parameter file of every deck.
  {
    echo ".param vcm=$vcm amp=$amp"
    echo ".param fit_f0=$f0 fit_gain=$gain fit_curve=$curve fit_vlock=$vlock"
  } >> $params

  # The ten cycles on transistors need only the fit: they take the reference buffer's delay
  # from their own run, so they start now, beside the divider fit and the settling run.
  incycle_options=(-D tlook=$incycle_look -D tstop="$(calc "$incycle_look + 16e-9 + $incycle_cycles*5e-9")"
    -D cycles="$incycle_cycles" -D error="$incycle_error"
    -D vsupply="$SIGNOFF_VDD" -D vhalf="$vhalf" -D out=incycle.txt -D tmax="$tmax")
  rm -f settle.txt incycle.txt settle.rc incycle.rc

  simulate incycle "${incycle_options[@]}" &
  incycle_job=$!

  # Divider and reference buffer delays, for the settling run

  simulate divfit -D tmax=$tmax -D vhalf=$vhalf
  check_run divfit
  div_period=$(figure div_period_s divfit.log)
  div_delay=$(figure div_delay_s divfit.log)
  ref_delay=$(figure ref_delay_s divfit.log)
  awk -v p="$div_period" -v f="$ftarget" 'BEGIN { exit !(p*f > 29.9 && p*f < 30.1) }' ||
    fail "the divider chain gave a period of $div_period s at $ftarget Hz"
  awk -v d="$div_delay" 'BEGIN { exit !(d > 0 && d < 2e-9) }' || fail "divider delay $div_delay s is not plausible"
  fit_rise=$(figure div_rise_s divfit.log)
  fit_fall=$(figure div_fall_s divfit.log)
  # The walk-back ends on a falling tank edge, so the rising edge the model counts from is half a cycle earlier.
  delay_cycles=$(calc "$div_delay*$ftarget + 0.5")
  fit_cpu=$(calc "$(cpu_seconds vcofit0.times) + $(cpu_seconds vcofit1.times) + $(cpu_seconds vcofit2.times) + $(cpu_seconds divfit.times)")

  # The settling run's divider delay in tank cycles, in a file of its own (the ten-cycle run
  # has already read the parameter file)
  echo ".param div_delay_cycles=$delay_cycles" > divfit_params.spice
  place_delay=$(calc "$ref_delay + 50e-12")
  settle_options=(-D tlook=$settle_look -D tstop="$(calc "$settle_look + 16e-9 + $settle_cycles*5e-9")"
    -D cycles="$settle_cycles" -D error="$settle_error" -D delay="$place_delay"
    -D vsupply="$SIGNOFF_VDD" -D vhalf="$vhalf" -D out=settle.txt -D tmax="$settle_tmax")

  # The settling run, beside the ten cycles started above
  simulate settle "${settle_options[@]}"
  wait "$incycle_job" || true
  incycle_job=
  check_run settle
  check_run incycle
  [ -s settle.txt ] && [ -s incycle.txt ] || fail "a loop run wrote no waveforms"
  incycle_ref_delay=$(figure ref_delay_s incycle.log)
  awk -v d="$incycle_ref_delay" 'BEGIN { exit !(d > 0 && d < 1e-9) }' ||
    fail "the ten-cycle run's reference buffer delay $incycle_ref_delay s is not plausible"

  "$tsmeasure" lock --file settle.txt --ref 'v(ref_clk)' --div 'v(div_clk)' \
    --up 'v(up)' --dn 'v(dn)' \
    --supply 'i(vdd)' --vdd "$vdd" --cycles 10 --release "$(figure release_s settle.log)" --expect up \
    > settle.fig
  "$tsmeasure" lock --file incycle.txt --ref 'v(ref_clk)' --div 'v(div_clk)' \
    --osc 'v(xcore.vco_p)' --oscn 'v(xcore.vco_n)' --up 'v(xcore.up)' --dn 'v(xcore.dn)' \
    --supply 'i(vdd)' --vdd "$vdd" --ratio 30 --cycles 10 --release "$(figure release_s incycle.log)" --expect up \
    > incycle.fig

  # The stand-in's edge on div_clk must be the chain's, because the detector's input
  # buffer turns a slower edge into a later pulse and so into a static offset.
  settle_rise=$(figure div_rise_s settle.log)
  settle_fall=$(figure div_fall_s settle.log)
  local pair
  for pair in "rise $fit_rise $settle_rise" "fall $fit_fall $settle_fall"; do
    read -r edge fitted settled <<< "$pair"
    awk -v a="$fitted" -v b="$settled" 'BEGIN { exit !(a > 0 && b > 0 && b < 1.1*a && b > 0.9*a) }' ||
      fail "div_clk's $edge time is $settled s in the settling run against $fitted s in the divider fit"
  done

  settle_vctrl=$(figure final_vctrl_v settle.log)
  awk -v a="$settle_vctrl" -v b="$vlock" 'BEGIN { d = a - b; exit !(d < 0.02 && d > -0.02) }' ||
    fail "the settling run ended at $settle_vctrl V, not near the fitted lock point $vlock V"

  cat <<END
fit_f0_ghz = $(calc "$f0/1e9")
fit_kvco_mhz_v = $(calc "$kvco/1e6")
fit_vlock_v = $vlock
fit_div_delay_ps = $(calc "$div_delay*1e12")
fit_ref_delay_ps = $(calc "$ref_delay*1e12")
fit_div_rise_ps = $(calc "$fit_rise*1e12")
fit_div_fall_ps = $(calc "$fit_fall*1e12")
incycle_ref_delay_ps = $(calc "$incycle_ref_delay*1e12")
fit_cpu_s = $fit_cpu
lock_error_ps = $(figure lock_error_ps settle.fig)
settle_preset_error_ps = $(figure preset_error_ps settle.log)
settle_vctrl_v = $settle_vctrl
settle_div_rise_ps = $(calc "$settle_rise*1e12")
settle_div_fall_ps = $(calc "$settle_fall*1e12")
settle_cpu_s = $(cpu_seconds settle.times)
count_error = $(figure count_error incycle.fig)
correction_sign = $(figure correction_sign incycle.fig)
power_mw = $(figure power_mw incycle.fig)
incycle_preset_error_ps = $(figure preset_error_ps incycle.log)
incycle_cpu_s = $(cpu_seconds incycle.times)
END
}

# One line, so that bash has read all of it before a long run starts
main "$@"; exit
