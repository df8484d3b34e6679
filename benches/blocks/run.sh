#!/usr/bin/env bash
# Bench blocks: every block at the corner, the loop model's parameter file, then the model
set -e -o pipefail

fail() { echo "error: $*" >&2; exit 1; }

# Bench blocks measures every band and the noise. Its loop mode measures what the model's
# phase step reads (tsmodel step, with the logic held): the preset band's curve alone
# (step_band, osc_bands), no noise and none of the entries that only the logic uses.
osc_points=()
declare -A osc_curve
band_6ghz=
osc_bands=$(echo $(seq 0 15))
step_band=

# Lanes still running when the script stops are ended with every process under them.
source "$(dirname "$0")/../lib/processes.sh"
source "$(dirname "$0")/../lib/levels.sh"
lanes=()
loop_lane=
end_lanes() {
  local lane
  for lane in "${lanes[@]}" $loop_lane; do
    kill_tree "$lane"
  done
}
trap end_lanes EXIT

source "$(dirname "$0")/../lib/figures.sh"
source "$(dirname "$0")/../lib/decks.sh"
source "$(dirname "$0")/../lib/standin.sh"

# Lane of decks run one after another
run_lane() {
  local name
  for name in "$@"; do
    simulate "$name"
  done
}

# Parameter file entry, name = value or a list of values separated by spaces. Every
# value is checked here, because a failed figure inside "$(...)" would not stop the script.
entry() {
  local name=$1 value
  shift
  [ $# -gt 0 ] || fail "no value for $name"
  for value in "$@"; do
    [[ $value =~ ^$number_pattern$ ]] || fail "value '$value' of $name is not a number"
  done
  echo "$name = $*" >> params.txt
}

# The noise decks run from their own script, in the run folder, into noise.txt
noise_run() {
  local root=$1
  ( set +e
    ( set -e
      : > noise.txt
      source "$root/benches/blocks/noise.sh"
      measure_noise noise.txt ) > noise.log 2>&1
    echo $? > noise.rc
    times > noise.times )
}

# Oscillator curves from the lanes of bench osc's copy: osc_points, and osc_curve[band].
# The sixteen bands run in four lanes of osc_lane_bands each (osc_0 to osc_3); the loop
# mode's one band runs in osc_step.
osc_lane_bands=4
osc_log() {
  if [ -n "$step_band" ]; then echo osc_step.log; else echo "osc_$(($1 / osc_lane_bands)).log"; fi
}
osc_logs() {
  local lane
  if [ -n "$step_band" ]; then
    echo osc_step.log
  else
    for lane in $(seq 0 $((16 / osc_lane_bands - 1))); do echo "osc_$lane.log"; done
  fi
}
read_curves() {
  local k index log
  osc_points=()
  for index in 0 1 2 3; do
    osc_points+=("$(figure "osc_vctrl_v_$index" "$(osc_log "${osc_bands%% *}")")")
  done
  for log in $(osc_logs); do
    [ "$(figure osc_failures "$log")" = 0 ] || fail "bench osc found a band that did not oscillate ($log)"
  done
  for k in $osc_bands; do
    log=$(osc_log "$k")
    osc_curve[$k]=""
    for index in 0 1 2 3; do
      osc_curve[$k]+=" $(figure "f${k}_v${index}_ghz" "$log")"
    done
  done
}

# Band whose curve passes nearest 6 GHz at VDD/2
band_near_6ghz() {
  local k
  for k in $(seq 0 15); do
    echo "$k ${osc_points[*]} ${osc_curve[$k]}"
  done | awk -v v="$(calc "$SIGNOFF_VDD/2")" '{
    j = 0
    for (i = 2; i < 5; i++) if (v >= $i && v <= $(i + 1)) { j = i; break }
    if (!j) j = (v < $2) ? 2 : 4
    f = $(j + 4) + ($(j + 5) - $(j + 4))*(v - $j)/($(j + 1) - $j)
    d = f > 6 ? f - 6 : 6 - f
    if (best == "" || d < best) { best = d; band = $1 }
  } END { print band }'
}

# The bias block's own operating point at this corner starts every deck that holds the
# block: as .ic lines for a transient, and as node sets for the decks of op, ac and noise
# analyses, where .ic does not act.
bias_start() {
  simulate bias_op
  check_run bias_op
  bias_point ic "" > bias_ic.spice
  bias_point nodeset "" > bias_nodeset.spice
  grep -q 'v(vbn)=' bias_ic.spice && grep -q 'v(vbg)=' bias_ic.spice || fail "bias_op.sp gave no vbn or vbg"
}

run_decks() {
  local root=$1 name
  rm -f params.txt noise.txt bias_op.txt bias_ic.spice bias_nodeset.spice ./*.rc ./*.times

  # project decks and our own
  for name in osc pfd vmon bias; do
    copy_deck "$root/benches/$name.sp" "$name" "$root"
  done
  for name in bias_op pump filter detector delays outbuf_gate; do
    cp "$root/benches/blocks/$name.sp" "$name.sp"
  done
  cp "$root"/benches/lib/*_state.spice "$root/benches/lib/outbuf_off.spice" .
  bias_start

  # The oscillator's bands and the detector bench's phase walk are the longest runs, so the
  # bands take four lanes and each half of the walk (pfd.sp parts 2 and 3) one of its own.
  # The band for the delay and gate decks is the one nearest 6 GHz. The loop mode runs the
  # preset band, the pump, detector, filter and delays, and part 1 of pfd.sp for the reset.
  # The oscillator's lanes run on the stand-in load fitted to the output buffer for the
  # corner's conditions (benches/lib/standin.txt).
  local osc_lanes=() other_lanes=() fit_options=() log lane first
  fit_options=($(standin_options "$root" "$SIGNOFF_PROCESS" "$SIGNOFF_RES" "$SIGNOFF_CAP" "$SIGNOFF_VDD" \
    "$SIGNOFF_TEMP")) || fail "no stand-in fit for the corner's conditions"
  if [ -n "$step_band" ]; then
    { run_lane pump filter detector; simulate pfd pfd -D part=1; } &
    other_lanes+=($!)
  else
    run_lane pump filter detector &
    other_lanes+=($!)
    simulate pfd pfd -D part=1 &
    other_lanes+=($!)
    simulate pfd_lag pfd -D part=2 &
    other_lanes+=($!)
    simulate pfd_lead pfd -D part=3 &
    other_lanes+=($!)
    { run_lane vmon bias; noise_run "$root"; } &
    other_lanes+=($!)
  fi
  lanes+=("${other_lanes[@]}")
  if [ -n "$step_band" ]; then
    simulate osc_step osc -D band_first="$step_band" -D band_last="$step_band" "${fit_options[@]}" &
    osc_lanes+=($!)
  else
    for lane in $(seq 0 $((16 / osc_lane_bands - 1))); do
      first=$((lane * osc_lane_bands))
      simulate "osc_$lane" osc -D band_first=$first -D band_last=$((first + osc_lane_bands - 1)) \
        "${fit_options[@]}" &
      osc_lanes+=($!)
    done
  fi
  lanes+=("${osc_lanes[@]}")
  for lane in "${osc_lanes[@]}"; do
    wait "$lane" || fail "an oscillator lane did not finish"
  done
  for log in $(osc_logs); do
    check_run "${log%.log}"
  done
  read_curves
  if [ -n "$step_band" ]; then
    band_6ghz=$step_band
  else
    band_6ghz=$(band_near_6ghz)
  fi
  [[ $band_6ghz =~ ^[0-9]+$ ]] || fail "no band from the oscillator curves"
  local swing
  swing=$(figure "swing${band_6ghz}_v" "$(osc_log "$band_6ghz")")
  printf '.param b0=%d b1=%d b2=%d b3=%d amp=%s\n' $((band_6ghz & 1)) $(((band_6ghz >> 1) & 1)) \
    $(((band_6ghz >> 2) & 1)) $(((band_6ghz >> 3) & 1)) "$(calc "$swing/2")" > delays.param
  if [ -z "$step_band" ]; then
    simulate outbuf_gate &
    other_lanes+=($!)
    lanes+=($!)
  fi
  simulate delays
  for lane in "${other_lanes[@]}"; do
    wait "$lane" || fail "a lane of block decks did not finish"
  done
  lanes=()
  for name in $(deck_runs); do
    check_run "$name"
  done
  [ -n "$step_band" ] || [ "$(cat noise.rc)" = 0 ] || fail "measure_noise failed, see $SIGNOFF_DIR/noise.log"
}

# Runs of the block decks besides the oscillator's, in either mode
deck_runs() {
  if [ -n "$step_band" ]; then
    echo pump filter detector pfd delays
  else
    echo pump filter detector pfd pfd_lag pfd_lead vmon bias delays outbuf_gate
  fi
}

write_params() {
  local k t name
  [ "$(figure detector_missing_edges detector.log)" = 0 ] || fail "the detector deck missed a clock edge"
  local cycles
  cycles=$(figure div_period_cycles delays.log)
  awk -v c="$cycles" 'BEGIN { exit !(c > 29.9 && c < 30.1) }' || fail "the divider chain gave $cycles tank cycles a period"

  # corner
  {
    if [ -n "$step_band" ]; then
      echo "# Generated by benches/blocks/run.sh (bench loop) from the schematic netlists; do not edit."
    else
      echo "# Generated by benches/blocks/run.sh (bench blocks) from the schematic netlists; do not edit."
    fi
    echo "# corner $SIGNOFF_CORNER, process $SIGNOFF_PROCESS, vdd $SIGNOFF_VDD V, temperature $SIGNOFF_TEMP C"
    [ -z "$step_band" ] || echo "# for a phase step in band $step_band with the logic held: the entries that tsmodel step reads"
  } > params.txt
  entry vdd_v "$SIGNOFF_VDD"
  entry temp_c "$SIGNOFF_TEMP"
  entry divide_ratio 30

  # oscillator
  entry osc_vctrl_v "${osc_points[@]}"
  for k in $osc_bands; do
    entry "osc_band${k}_ghz" ${osc_curve[$k]}
  done

  # pump
  local up=() down=()
  for t in $(seq 0 15); do
    up+=("$(figure "pump_up${t}_ua" pump.log)")
    down+=("$(figure "pump_dn${t}_ua" pump.log)")
  done
  entry cp_up_ua "${up[@]}"
  entry cp_dn_ua "${down[@]}"
  entry cp_leak_na "$(figure cp_leak_na filter.log)"
  # The detector deck runs the pump at one trim; its charges are taken over that trim's DC currents.
  local detector_trim up_dc down_dc
  detector_trim=$(figure detector_trim detector.log)
  up_dc=$(figure "pump_up${detector_trim}_ua" pump.log)
  down_dc=$(figure "pump_dn${detector_trim}_ua" pump.log)
  entry cp_offset_ps "$(calc "1000*$(figure detector_charge0_fc detector.log)/(0.5*($up_dc + $down_dc))")"

  # detector
  entry pfd_reset_ps "$(figure reset_ps pfd.log)"
  entry pfd_dead_zone_ps "$(figure pfd_dead_zone_ps detector.log)"
  if [ -z "$step_band" ]; then
    entry pfd_hit_lead_ps "$(figure hit_lead_ps pfd_lead.log)"
    entry pfd_hit_lag_ps "$(figure hit_lag_ps pfd_lag.log)"
    entry pfd_guard_ns "$(figure guard_ns pfd.log)"
  fi
  local errors=() charges=() error charge
  for k in $(seq 0 $(($(figure detector_points detector.log) - 1))); do
    error=$(figure "pfd_error${k}_ps" detector.log)
    charge=$(figure "pfd_charge${k}_fc" detector.log)
    errors+=("$error")
    charges+=("$(calc "1000*$charge/($error >= 0 ? $up_dc : $down_dc)")")
  done
  entry pfd_error_ps "${errors[@]}"
  entry pfd_charge_ps "${charges[@]}"

  # dividers and reference buffer
  entry div_delay_ps "$(figure div_delay_ps delays.log)"
  entry ref_delay_ps "$(figure ref_delay_ps delays.log)"

  # filter and park
  for name in lpf_r1_ohm lpf_r3_ohm lpf_c1_f lpf_c2_f lpf_c3_f lpf_park_ohm lpf_park_v lpf_leak_na; do
    entry "$name" "$(figure "$name" filter.log)"
  done

  # The loop mode's file ends here: the logic's entries and the noise serve bench blocks.
  [ -z "$step_band" ] || return 0

  # monitor, bias and output gate
  entry vmon_lo_v "$(figure vlo_trip_v vmon.log)"
  entry vmon_hi_v "$(figure vhi_trip_v vmon.log)"
  entry bias_startup_ns "$(figure startup_ns bias.log)"
  entry out_gate_ns "$(figure out_gate_ns outbuf_gate.log)"

  # noise estimates
  [ -s noise.txt ] || fail "measure_noise wrote no entries"
  cat noise.txt >> params.txt
}

measure_blocks() {
  local root=$1
  enter_run_folder "$root"
  run_decks "$root"
  write_params
}

# Figures of every deck and of the parameter file, then the CPU time of each deck
print_figures() {
  local name total=0 seconds
  sed -n 's/^\([a-z0-9_]*\) = \(.*\)$/\1 \2/p' params.txt | while read -r name values; do
    set -- $values
    if [ $# -eq 1 ]; then
      echo "$name = $1"
    else
      local index=0 value
      for value in "$@"; do
        echo "${name}_$index = $value"
        index=$((index + 1))
      done
    fi
  done
  echo "blocks_band_6ghz = $band_6ghz"

  # the oscillator's stand-in load, fitted to the output buffer at each fit band
  local option
  for option in $(standin_options "$root" "$SIGNOFF_PROCESS" "$SIGNOFF_RES" "$SIGNOFF_CAP" "$SIGNOFF_VDD" \
      "$SIGNOFF_TEMP"); do
    [ "$option" = -D ] || echo "osc_${option%%=*}_ff = ${option#*=}"
  done

  # figures behind the entries
  local pair value
  for pair in detector_gain_up_ua:detector detector_gain_dn_ua:detector detector_charge0_fc:detector \
      cp_out_f:filter \
      vctrl_load_f:filter div_period_cycles:delays; do
    value=$(figure "${pair%%:*}" "${pair#*:}.log")
    echo "${pair%%:*} = $value"
  done

  # the lock samplers at zero error, for the lock-hit rows beside the entries above
  if [ -z "$step_band" ]; then
    echo "pfd_hit_zero = $(figure hit_zero pfd.log)"
  fi
  print_cpu
}

# CPU seconds of each deck that ran, and their sum
print_cpu() {
  local name total=0 seconds log names=(bias_op)
  for log in $(osc_logs); do
    names+=("${log%.log}")
  done
  names+=($(deck_runs))
  [ -n "$step_band" ] || names+=(noise)
  for name in "${names[@]}"; do
    seconds=$(cpu_seconds "$name.times")
    echo "cpu_${name}_s = $seconds"
    total=$(calc "$total + $seconds")
  done
  echo "cpu_blocks_s = $total"
}

run_model() {
  local root=$1 tsmodel=$2
  ( set +e
    "$tsmodel" all --params params.txt > model.log 2> model.err
    echo $? > model.rc
    times > model.times )
  [ "$(cat model.rc)" = 0 ] || fail "tsmodel all failed: $(cat model.err)"
  local name
  for name in model_bw_min_mhz model_bw_max_mhz model_peaking_db model_jitter_ps \
      model_cold_lock_us model_return_lock_us model_lor_periods model_holdover_pct; do
    figure "$name" model.log > /dev/null
  done
  # figures and notes only; the model labels its noise figures as estimates in a note
  local lines="^[a-z0-9_]+ = $number_pattern\$|^note: |^\$"
  if grep -vqiE "$lines" model.log; then
    fail "tsmodel printed a line that is neither a figure nor a note: $(grep -viE "$lines" model.log | head -1)"
  fi
  grep -iE "^[a-z0-9_]+ = $number_pattern\$|^note: " model.log
  echo "cpu_model_s = $(cpu_seconds model.times)"
}

main() {
  local mode=${1:-blocks}
  local root
  root=$(cd "$(dirname "$0")/../.." && pwd)
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}"
  : "${SIGNOFF_PROCESS:?}" "${SIGNOFF_RES:?}" "${SIGNOFF_CAP:?}"
  [ -n "$PDK_ROOT" ] || fail "PDK_ROOT is not set"
  local tsmodel=${TSMODEL:-$root/build/model/tsmodel}
  [ -x "$tsmodel" ] || fail "$tsmodel is not built"
  [ -f "$root/benches/blocks/noise.sh" ] || fail "benches/blocks/noise.sh is missing"
  mkdir -p "$SIGNOFF_DIR"

  case $mode in
    blocks)
      measure_blocks "$root"
      print_figures
      run_model "$root" "$tsmodel"
      ;;
    loop)
      # The transistor loop runs beside the block decks in a folder of its own.
      local tsmeasure=${TSMEASURE:-$root/build/measure/tsmeasure}
      [ -x "$tsmeasure" ] || fail "$tsmeasure is not built"
      source "$root/benches/blocks/loop.sh"
      source "$root/benches/loop/presets.sh"
      loop_presets "$SIGNOFF_CORNER" || fail "no loop preset for corner $SIGNOFF_CORNER"
      step_band=$band
      osc_bands=$band
      transistor_loop "$SIGNOFF_DIR/loop" &
      loop_lane=$!
      measure_blocks "$root"
      wait "$loop_lane" || fail "the transistor loop did not finish"
      loop_lane=
      compare_loop "$SIGNOFF_DIR/params.txt" "$SIGNOFF_DIR/loop"
      print_cpu
      ;;
    *)
      fail "unknown mode $mode"
      ;;
  esac
}

# One line, so that bash has read all of it before the long runs start
main "$@"; exit
