#!/usr/bin/env bash
# Lock point against the monitor's window at both temperature ends, judged by the model
set -e -o pipefail
source "$(dirname "$0")/../lib/levels.sh"
source "$(dirname "$0")/../lib/standin.sh"

fail() {
  echo "error: $*" >&2
  exit 1
}

# value of one printed figure, or nothing
figure() {
  awk -v name="$1" 'tolower($1) == tolower(name) && $2 == "=" { print $3 }' "$2" | tail -n 1
}

# a figure that must be there and be a number
need() {
  local value
  value=$(figure "$1" "$2")
  [[ "$value" =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] || fail "no figure $1 in $2"
  echo "$value"
}

# Copy of a signoff deck with the corner's header, the netlist, the upper levels and the
# temperature after its title line, in place of its own includes, and the project's root
# for $ROOT, as signoff reads it; then ngspice's options.
# The header sets .temp itself, and the later line wins.
run_deck() {
  local deck=$1 temp=$2 dir=$3
  shift 3
  mkdir -p "$dir"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit"
  echo "set num_threads=1" >> "$dir/.spiceinit"
  ln -sf "$SIGNOFF_HEADER" "$dir/header.spice"
  ln -sf "$SIGNOFF_NETLIST" "$dir/netlist.spice"
  write_levels "$root" "$dir"
  { head -n 1 "$root/benches/$deck.sp"
    echo ".include header.spice"
    echo ".include netlist.spice"
    echo ".include levels.spice"
    echo ".temp $temp"
    tail -n +2 "$root/benches/$deck.sp" | grep -v '^\.include spice/' | sed "s|\$ROOT\b|$root|g"; } > "$dir/run.sp"

  (cd "$dir" && TIMEFORMAT=%U && { time PDK=ihp-sg13g2 ngspice "$@" -b run.sp > run.log 2>&1; } 2> cpu.txt) \
    || fail "ngspice failed on $deck at $temp C, see $dir/run.log"
  if grep -qiE '^(error|.*fatal)|measure.*fail' "$dir/run.log"; then
    fail "$deck at $temp C did not complete, see $dir/run.log"
  fi
  awk -v t="$temp" '/^Doing analysis at TEMP =/ { seen = 1; if ($6 + 0 != t + 0) bad = 1 }
    END { exit !(seen && !bad) }' "$dir/run.log" || fail "$deck did not run at $temp C, see $dir/run.log"
}

# oscillator curves and trip points at one end, written as a parameter file
measure_end() {
  local end=$1 temp=$2
  # the oscillator's stand-in load, fitted to the output buffer at the corner's process, R, C
  # and VDD at this temperature (benches/lib/standin.txt)
  local fit_options
  fit_options=($(standin_options "$root" "$SIGNOFF_PROCESS" "$SIGNOFF_RES" "$SIGNOFF_CAP" "$SIGNOFF_VDD" \
    "$temp")) || fail "no stand-in fit at $temp C"
  run_deck vmon "$temp" "$SIGNOFF_DIR/vmon-$end" &
  local vmon_job=$!

  # every band's curve at four points, without the rows of the oscillator bench, in two
  # halves at once (osc-END-low, bands 0 to 7, and osc-END-high)
  run_deck osc "$temp" "$SIGNOFF_DIR/osc-$end-low" -D band_first=0 -D band_last=7 "${fit_options[@]}" &
  local low_job=$!
  run_deck osc "$temp" "$SIGNOFF_DIR/osc-$end-high" -D band_first=8 -D band_last=15 "${fit_options[@]}" &
  local high_job=$!
  wait "$vmon_job" || fail "the monitor failed at $temp C"
  wait "$low_job" || fail "the oscillator's bands 0 to 7 failed at $temp C"
  wait "$high_job" || fail "the oscillator's bands 8 to 15 failed at $temp C"

  local osc=$SIGNOFF_DIR/osc-$end-low/run.log vmon=$SIGNOFF_DIR/vmon-$end/run.log
  local log
  for log in "$osc" "$SIGNOFF_DIR/osc-$end-high/run.log"; do
    [ "$(need osc_failures "$log")" = 0 ] || fail "a band did not oscillate at $temp C, see $log"
  done
  local points=() i=0 value
  while [ -n "$(figure "osc_vctrl_v_$i" "$osc")" ]; do
    value=$(need "osc_vctrl_v_$i" "$osc")
    points+=("$value")
    i=$((i + 1))
  done
  [ "${#points[@]}" -ge 4 ] || fail "the oscillator bench printed ${#points[@]} control voltages, 4 or more needed"

  local low high
  low=$(need vlo_trip_v "$vmon")
  high=$(need vhi_trip_v "$vmon")

  local file=$SIGNOFF_DIR/$end.txt
  {
    echo "# Oscillator curves and monitor trip points, schematic"
    echo "# written by benches/drift/run.sh at corner $SIGNOFF_CORNER and $temp C"
    echo "vdd_v = $SIGNOFF_VDD"
    echo "temp_c = $temp"
    echo "divide_ratio = 30"
    echo "osc_vctrl_v = ${points[*]}"
    for band in $(seq 0 15); do
      local line="osc_band${band}_ghz =" half=low
      [ "$band" -lt 8 ] || half=high
      for i in "${!points[@]}"; do line+=" $(need "f${band}_v${i}_ghz" "$SIGNOFF_DIR/osc-$end-$half/run.log")"; done
      echo "$line"
    done
    echo "vmon_lo_v = $low"
    echo "vmon_hi_v = $high"
  } > "$file.tmp"
  mv "$file.tmp" "$file"
}

# Each band's 6 GHz point at both ends, linear between the measured points. A band
# whose 6 GHz point lies outside its measured curve at either end is left out.
band_drift() {
  awk '
    FNR == 1 { end++ }
    $1 == "osc_vctrl_v" { n = NF - 2; for (i = 1; i <= n; i++) v[i] = $(i + 2) }
    $1 ~ /^osc_band[0-9]+_ghz$/ {
      band = $1; sub(/^osc_band/, "", band); sub(/_ghz$/, "", band)
      point[end, band] = -1
      for (i = 1; i < n; i++) {
        fa = $(i + 2); fb = $(i + 3)
        if (point[end, band] < 0 && fa <= 6 && fb >= 6 && fb > fa)
          point[end, band] = v[i] + (6 - fa) / (fb - fa) * (v[i + 1] - v[i])
      }
    }
    END {
      least = 1e9; most = -1e9
      for (band = 0; band < 16; band++) {
        if (point[1, band] < 0 || point[2, band] < 0) continue
        drift = (point[2, band] - point[1, band]) * 1e3
        printf "band%d_6g_cold_v = %.4f\nband%d_6g_hot_v = %.4f\nband%d_6g_drift_mv = %.1f\n", band, point[1, band], band, point[2, band], band, drift
        if (drift < least) least = drift
        if (drift > most) most = drift
        count++
      }
      if (count) printf "drift6_min_mv = %.1f\ndrift6_max_mv = %.1f\n", least, most
      printf "drift6_bands = %d\n", count

      # widest step between adjacent bands at 6 GHz
      for (e = 1; e <= 2; e++) {
        widest = -1
        for (band = 0; band < 15; band++)
          if (point[e, band] >= 0 && point[e, band + 1] >= 0 && point[e, band + 1] - point[e, band] > widest)
            widest = point[e, band + 1] - point[e, band]
        if (widest > 0) printf "band_step_%s_v = %.4f\n", (e == 1 ? "cold" : "hot"), widest
      }
    }' "$SIGNOFF_DIR/cold.txt" "$SIGNOFF_DIR/hot.txt"
}

main() {
  root=$(cd "$(dirname "$0")/../.." && pwd)
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}" "${PDK_ROOT:?}"
  : "${SIGNOFF_PROCESS:?}" "${SIGNOFF_RES:?}" "${SIGNOFF_CAP:?}"
  tsmodel=${TSMODEL:-$root/build/model/tsmodel}
  [ -x "$tsmodel" ] || fail "$tsmodel is not built"

  # both ends at once
  measure_end cold -40 > "$SIGNOFF_DIR/cold.out" 2>&1 &
  local cold=$!
  measure_end hot 125 > "$SIGNOFF_DIR/hot.out" 2>&1 &
  local hot=$!
  local status=0
  wait "$cold" || status=1
  wait "$hot" || status=1
  cat "$SIGNOFF_DIR/cold.out" "$SIGNOFF_DIR/hot.out" >&2
  [ "$status" = 0 ] || fail "a temperature end failed"

  "$tsmodel" drift --cold "$SIGNOFF_DIR/cold.txt" --hot "$SIGNOFF_DIR/hot.txt" > "$SIGNOFF_DIR/drift.txt" \
    || fail "tsmodel drift failed: $(cat "$SIGNOFF_DIR/drift.txt")"
  need drift_margin_mv "$SIGNOFF_DIR/drift.txt" > /dev/null

  local end deck low high cpu
  cat "$SIGNOFF_DIR/drift.txt"
  for end in cold hot; do
    low=$(need vmon_lo_v "$SIGNOFF_DIR/$end.txt")
    high=$(need vmon_hi_v "$SIGNOFF_DIR/$end.txt")
    echo "vmon_lo_${end}_v = $low"
    echo "vmon_hi_${end}_v = $high"
    awk -v end="$end" -v lo="$low" -v hi="$high" 'BEGIN { printf "window_%s_v = %.4f\n", end, hi - lo }'
    for deck in osc-$end-low osc-$end-high vmon-$end; do
      cpu=$(tail -n 1 "$SIGNOFF_DIR/$deck/cpu.txt")
      [[ "$cpu" =~ ^[0-9]+(\.[0-9]*)?$ ]] || fail "no CPU time for $deck"
      echo "${deck//-/_}_cpu_s = $cpu"
    done
  done
  band_drift
}

main "$@"; exit
