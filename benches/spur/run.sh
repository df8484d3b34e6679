#!/usr/bin/env bash
# Bench spur: the oscillator's gain at the corner, then the detector, pump and filter closed through it
set -e -o pipefail

fail() { echo "error: $*" >&2; exit 1; }

source "$(dirname "$0")/../lib/figures.sh"

# ngspice reports a failed measure or a missing vector on a line of its own and still exits 0.
check_run() {
  local name=$1
  [ -f "$name.rc" ] && [ "$(cat "$name.rc")" = 0 ] || fail "ngspice failed on $name, see $SIGNOFF_DIR/$name.log"
  if grep -qiE '^error|fatal|measure .* failed|no such vector|no such variable' "$name.log"; then
    fail "$name did not complete: $(grep -m1 -iE '^error|fatal|failed|no such' "$name.log")"
  fi
  # a transient that stopped short passes only when the deck ran it again and said so
  ! stopped_short "$name.log" || fail "$name did not complete: $(grep -m1 -iE 'too small|aborted' "$name.log")"
  ! start_missed "$name.log" || fail "a start line of $name names no node: $(grep -m1 -i 'non-existent' "$name.log")"
}

# Gain runs still going when the script stops are ended with every process under them.
gain_jobs=()
source "$(dirname "$0")/../lib/processes.sh"
trap 'for job in "${gain_jobs[@]}"; do kill_tree "$job"; done' EXIT

# Three gain runs around a control voltage, the low and high points at once, then the middle.
# A quadratic through them gives vlock, the 6 GHz point, with kvco and curve there.
fit_gain() {
  local middle=$1 point
  [[ $middle =~ ^$number_pattern$ ]] || fail "no control voltage for the gain runs"
  { echo "* Written by benches/spur/run.sh, gain points around $middle V"
    echo ".param vc_low=$(calc "$middle - $step") vc_mid=$middle vc_high=$(calc "$middle + $step")"; } > gain_points.spice
  rm -f gain0.txt gain1.txt gain2.txt
  for point in 0 2; do
    simulate gain$point gain -D point=$point -D tstop=$gain_stop -D tmax=$gain_tmax &
    gain_jobs+=($!)
  done
  wait "${gain_jobs[@]}" || true
  gain_jobs=()
  simulate gain1 gain -D point=1 -D tstop=$gain_stop -D tmax=$gain_tmax
  freqs=()
  for point in 0 1 2; do
    check_run gain$point
    "$tsmeasure" freq --file gain$point.txt --signal 'v(vco_p)' --signaln 'v(vco_n)' \
      --from $gain_from --to $gain_stop > gain$point.fig
    freqs+=("$(figure freq_ghz gain$point.fig)")
    gain_cpu=$(calc "$gain_cpu + $(cpu_seconds gain$point.times)")
  done
  awk -v a="${freqs[0]}" -v b="${freqs[1]}" -v c="${freqs[2]}" 'BEGIN { exit !(a < b && b < c) }' ||
    fail "the oscillator's frequency does not rise with Vctrl (${freqs[*]} GHz at $middle V)"

  # Without a 6 GHz point on the quadratic, vlock is left empty and too_low says which way it lies.
  read -r vlock kvco curve <<< "$(awk -v fm="${freqs[0]}" -v f0="${freqs[1]}" -v fp="${freqs[2]}" \
      -v h="$step" -v ft="$ftarget" -v vp="$middle" 'BEGIN {
    f0 *= 1e9; fm *= 1e9; fp *= 1e9
    b = (fp - fm)/(2*h); c = (fp - 2*f0 + fm)/(2*h*h)
    d = f0 - ft; disc = b*b - 4*c*d
    if (b <= 0 || disc < 0) exit
    x = -2*d/(b + sqrt(disc))
    printf "%.6f %.6e %.6e\n", vp + x, b + 2*c*x, c }')"
  too_low=$(awk -v f="${freqs[1]}" -v ft="$ftarget" 'BEGIN { print (f*1e9 < ft) ? 1 : 0 }')
  fits=$((fits + 1))
}

# True when the fit has a 6 GHz point inside the pump's window
in_window() {
  [ -n "$vlock" ] && awk -v v="$vlock" 'BEGIN { exit !(v > 0.35 && v < 0.8) }'
}

# Fits around a control voltage, and again around the 6 GHz point when that lies outside
# the three points
fit_near() {
  fit_gain "$1"
  if [ -z "$vlock" ] || awk -v v="$vlock" -v c="$1" -v h="$step" 'BEGIN { exit !(v - c > h || c - v > h) }'; then
    local next
    if [ -n "$vlock" ]; then next=$vlock; elif [ "$too_low" = 1 ]; then next=1; else next=0; fi
    fit_gain "$(awk -v v="$next" 'BEGIN { if (v < 0.41) v = 0.41; if (v > 0.74) v = 0.74; printf "%.4f\n", v }')"
  fi
}

# Band and trim bits of the parameter file
write_params() {
  {
    echo "* Written by benches/spur/run.sh for corner $SIGNOFF_CORNER"
    for bit in 0 1 2 3; do
      echo ".param band$bit=$(( (band >> bit) & 1 )) trim$bit=$(( (trim >> bit) & 1 ))"
    done
    echo ".param hiz=$hiz fref=$fref spur_boost=$boost"
  } > spur_params.spice
}

main() {
  root=$(cd "$(dirname "$0")/../.." && pwd)
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
  tsmeasure=${TSMEASURE:-$root/build/measure/tsmeasure}
  [ -x "$tsmeasure" ] || fail "$tsmeasure is not built"
  source "$root/benches/lib/levels.sh"
  mkdir -p "$SIGNOFF_DIR"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$SIGNOFF_DIR/.spiceinit"

  # Band, trim and Vctrl of the loop at the corner; a mismatch sample takes its corner's
  source "$root/benches/loop/presets.sh"
  loop_presets "$SIGNOFF_CORNER" || fail "no preset for corner $SIGNOFF_CORNER"

  # SPUR_HIZ=1 tri-states the pump, which leaves only the simulator's floor on Vctrl.
  hiz=${SPUR_HIZ:-0}
  # Cycles in the fast type-I mode, cycles after the switch and periods measured
  lock_cycles=${SPUR_LOCK_CYCLES:-6}
  settle_cycles=${SPUR_SETTLE_CYCLES:-1}
  periods=${SPUR_PERIODS:-2}
  boost=8
  loop_tmax=${SPUR_TMAX:-10p}
  gain_tmax=3.3p
  gain_stop=6e-9
  gain_from=3e-9
  step=0.06
  fref=200e6
  ftarget=$(calc "30*$fref")
  vdd=$SIGNOFF_VDD
  look=3.5e-9

  cd "$SIGNOFF_DIR"
  cp "$root/benches/spur/gain.sp" "$root/benches/spur/loop.sp" "$root/benches/spur/stand_in.spice" .
  cp "$root/benches/blocks/bias_op.sp" "$root/benches/lib/div2_state.spice" .
  [ "$SIGNOFF_HEADER" -ef header.spice ] || ln -sf "$SIGNOFF_HEADER" header.spice
  [ "$SIGNOFF_NETLIST" -ef netlist.spice ] || ln -sf "$SIGNOFF_NETLIST" netlist.spice
  write_levels "$root" .

  # Both decks start from the bias block's own operating point at this corner.
  simulate bias_op
  check_run bias_op
  bias_point ic "" > bias_ic.spice
  grep -q 'v(vbg)=' bias_ic.spice || fail "bias_op.sp gave no vbg"
  write_params
  gain_cpu=0
  fits=0

  # Oscillator gain

  # A mismatch sample can move the 6 GHz point away from the preset. The fit then follows it,
  # and where it leaves the pump's window the band is stepped once, as calibration would.
  fit_near "$vctrl"
  if ! in_window; then
    if [ "$too_low" = 1 ]; then band=$((band - 1)); else band=$((band + 1)); fi
    [ $band -ge 0 ] && [ $band -le 15 ] || fail "no band next to the preset reaches 6 GHz"
    trim=$(table_trim $band) || fail "no trim table in rtl/trim_table.svh"
    write_params
    fit_near "$vctrl"
  fi
  in_window || fail "6 GHz needs Vctrl = ${vlock:-none} V in band $band, out of the pump's window"
  echo ".param spur_gain=$kvco spur_curve=$curve spur_vlock=$vlock" >> spur_params.spice

  # Loop in lock

  local stop
  stop=$(calc "$look + 4.5e-9 + ($lock_cycles + $settle_cycles + $periods)/$fref")
  rm -f loop.txt
  simulate loop loop -D tlook=$look -D tstop="$stop" -D tmax="$loop_tmax" -D lock_cycles="$lock_cycles" \
    -D vsupply="$vdd" -D vhalf="$(calc "$vdd/2")" -D out=loop.txt
  check_run loop
  [ -s loop.txt ] || fail "the loop run wrote no waveform"
  release=$(figure release_s loop.log)
  switch=$(figure switch_s loop.log)
  center=$(figure center_v loop.log)
  from=$(calc "$switch + $settle_cycles/$fref")

  # With the pump tri-stated the 200 MHz part of Vctrl lies below the nine digits of the
  # waveform file, which tsmeasure refuses, so the floor run bounds it by Vctrl's whole swing.
  if [ "$hiz" = 1 ]; then
    read -r swing <<< "$(awk -v a="$from" -v b="$(calc "$from + $periods/$fref")" \
      'NR > 1 && $1 >= a && $1 <= b { if (n++ == 0) { lo = $2; hi = $2 } if ($2 < lo) lo = $2; if ($2 > hi) hi = $2 }
       END { if (n > 100) printf "%.4g\n", hi - lo }' loop.txt)"
    [[ $swing =~ ^$number_pattern$ ]] || fail "no Vctrl in the measured window of loop.txt"
    echo "floor_swing_nv = $(calc "$swing*1e9")"
    echo "floor_bound_dbc = $(calc "20*log($kvco*$swing/2/(2*$fref))/log(10)")"
    echo "loop_cpu_s = $(cpu_seconds loop.times)"
    return 0
  fi

  "$tsmeasure" spur --file loop.txt --signal 'v(vctrl)' --fref $fref --gain "$kvco" \
    --from "$from" --periods "$periods" > spur.fig

  # Phase offset at each reference edge after release; the window's edges show whether the
  # loop had settled.
  "$tsmeasure" offsets --file loop.txt --ref 'v(ref_clk)' --div 'v(div_clk)' --vdd "$vdd" \
    --release "$release" --cycles "$((lock_cycles + settle_cycles + periods))" --out offsets.txt > offsets.fig
  read -r offset_first offset_last <<< "$(awk -v n="$periods" '{ value[NR] = $2 } END {
    if (NR > n) printf "%s %s\n", value[NR - n + 1], value[NR] }' offsets.txt)"
  [[ $offset_last =~ ^$number_pattern$ ]] || fail "no phase offsets in offsets.txt"

  cat <<END
ref_spur_dbc = $(figure ref_spur_dbc spur.fig)
ripple_uv = $(figure ripple_uv spur.fig)
harmonic2_dbc = $(figure harmonic2_dbc spur.fig)
harmonic3_dbc = $(figure harmonic3_dbc spur.fig)
drift_mv_us = $(figure drift_mv_us spur.fig)
kvco_mhz_v = $(calc "$kvco/1e6")
vlock_v = $vlock
center_v = $center
first_error_ps = $(figure first_error_ps loop.log)
static_offset_ps = $offset_last
offset_change_ps = $(calc "$offset_last - $offset_first")
band = $band
trim = $trim
gain_fits = $fits
gain_cpu_s = $gain_cpu
loop_cpu_s = $(cpu_seconds loop.times)
END
}

# One line, so that bash has read all of it before a long run starts
main "$@"; exit
