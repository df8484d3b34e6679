#!/usr/bin/env bash
# Bench buffer: the output buffer deck in three lanes, then the pulse check on each main part
set -e -o pipefail

fail() { echo "error: $*" >&2; exit 1; }

source "$(dirname "$0")/../lib/figures.sh"

# Lanes still running when the script stops are ended with every process under them.
source "$(dirname "$0")/../lib/processes.sh"
lanes=()
trap 'for lane in "${lanes[@]}"; do kill_tree "$lane"; done' EXIT

# Parts of benches/buffer.sp (ngspice -D part=N), each in a folder of its own
parts=(powerup low high)

# A run fails on a non-zero exit, an aborted analysis, or an error line from ngspice or from
# the deck's own checks of its measures.
check_run() {
  local log=$1/${2:-buffer}.log rc=$1/${2:-buffer}.rc
  [ -f "$rc" ] && [ "$(cat "$rc")" = 0 ] || fail "ngspice failed in $1, see $SIGNOFF_DIR/$log"
  if grep -qiE '^error|fatal|timestep too small|simulation\(s\) aborted|no such vector|cannot open|could not find' "$log"; then
    fail "$1 did not complete: $(grep -m1 -iE '^error|fatal|too small|aborted|no such|cannot|could not' "$log")"
  fi
  ! start_missed "$log" || fail "a start line in $1 names no node, see $SIGNOFF_DIR/$log"
}

# Tank swing a side, peak-to-peak in V: the least and greatest over the bands that can lock
# at the corner (the band's curve over 0.35 to 0.80 V reaches 5.85 to 6.15 GHz), read from
# bench osc at that corner on the extracted tank (swingN_v, at 0.35 V), one signoff sim run
# a corner (Loop runs, "Output buffer at the oscillator's swings"). A condition that is not
# in the table fails the bench.
#   corner        process  VDD   temp  least  greatest  bands of the run of bench osc
swing_table='
tt            tt       1.2   27    0.749  1.253     bands 12 and 2 of 2 to 12
slow          ss       1.14  125   0.691  0.964     bands 7 and 0 of 0 to 7
fast          ff       1.26  -40   0.892  1.407     bands 15 and 6 of 6 to 15
slow_low_rc   ss       1.14  125   0.708  1.178     bands 15 and 6 of 6 to 15
slow_cold     ss       1.14  -40   0.839  1.066     bands 7 and 0 of 0 to 7
fast_hot_low  ff       1.14  125   0.702  1.183     bands 15 and 6 of 6 to 15
fast_high_rc  ff       1.26  -40   0.914  1.208     bands 7 and 0 of 0 to 7
'

tank_swings() {
  awk -v corner="$SIGNOFF_CORNER" -v process="$SIGNOFF_PROCESS" -v vdd="$SIGNOFF_VDD" -v temp="$SIGNOFF_TEMP" '
    $1 == corner && $2 == process && $3 == vdd + 0 && $4 == temp + 0 { print $5, $6; found = 1 }
    END { exit !found }' <<< "$swing_table"
}

# The bias block's operating point from bias_op.sp, as .ic lines on its nodes
bias_start() {
  ( cd start && bias_point ic "" > bias_start.spice )
  grep -q 'v(vbn)=' start/bias_start.spice && grep -q 'v(vbg)=' start/bias_start.spice ||
    fail "bias_op.sp gave no vbn or vbg"
}

# Least or greatest of numbers
least() { printf '%s\n' "$@" | sort -g | head -1; }
greatest() { printf '%s\n' "$@" | sort -g | tail -1; }

main() {
  local root part index
  root=$(cd "$(dirname "$0")/../.." && pwd)
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}"
  [ -n "$PDK_ROOT" ] || fail "PDK_ROOT is not set"
  local tsmeasure=${TSMEASURE:-$root/build/measure/tsmeasure}
  [ -x "$tsmeasure" ] || fail "$tsmeasure is not built"
  mkdir -p "$SIGNOFF_DIR"
  cd "$SIGNOFF_DIR"

  local swings tank_low tank_high
  swings=$(tank_swings) || fail "no tank swing for corner $SIGNOFF_CORNER ($SIGNOFF_PROCESS, $SIGNOFF_VDD V, $SIGNOFF_TEMP C)"
  read -r tank_low tank_high <<< "$swings"
  echo "tank_low_vpp = $tank_low"
  echo "tank_high_vpp = $tank_high"

  # bias block alone, for the main parts' start
  rm -rf start
  mkdir start
  ln -s "$SIGNOFF_HEADER" start/header.spice
  ln -s "$SIGNOFF_NETLIST" start/netlist.spice
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" start/.spiceinit
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n' >> start/.spiceinit
  cp "$root/benches/buffer/bias_op.sp" start/bias_op.sp
  ( cd start && simulate bias_op )
  check_run start bias_op
  bias_start

  # Under a mismatch sample (SIGNOFF_SEED set) only the pulse row is judged, so the power-up
  # run is left out there.
  local runs=(1 2 3)
  [ -z "$SIGNOFF_SEED" ] || runs=(2 3)

  # The deck runs as a copy with the corner's header and netlist after its title line.
  for index in "${runs[@]}"; do
    part=${parts[index - 1]}
    rm -rf "$part"
    mkdir "$part"
    ln -s "$SIGNOFF_HEADER" "$part/header.spice"
    ln -s "$SIGNOFF_NETLIST" "$part/netlist.spice"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$part/.spiceinit"
    printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n' >> "$part/.spiceinit"
    { head -n 1 "$root/benches/buffer.sp"
      echo ".include header.spice"
      echo ".include netlist.spice"
      tail -n +2 "$root/benches/buffer.sp"; } > "$part/buffer.sp"
    if [ "$index" = 1 ]; then
      echo "* bias enable low at the operating point" > "$part/bias_start.spice"
    else
      cp start/bias_start.spice "$part/bias_start.spice"
    fi
  done

  for index in "${runs[@]}"; do
    part=${parts[index - 1]}
    ( cd "$part" && simulate buffer buffer -D part="$index" -D tank_low_vpp="$tank_low" \
        -D tank_high_vpp="$tank_high" ) &
    lanes+=($!)
  done
  for index in "${!lanes[@]}"; do
    wait "${lanes[index]}" || fail "a lane of the buffer deck did not finish"
  done
  lanes=()
  for index in "${runs[@]}"; do
    check_run "${parts[index - 1]}"
  done

  # Both main parts start from the same operating point, so a different bias there means
  # the lanes drew different mismatch.
  local vbn_low vbn_high
  vbn_low=$(figure vbn_start_v low/buffer.log)
  vbn_high=$(figure vbn_start_v high/buffer.log)
  awk -v a="$vbn_low" -v b="$vbn_high" 'BEGIN { d = a - b; exit !(d < 1e-6 && d > -1e-6) }' ||
    fail "the main parts start at different bias ($vbn_low and $vbn_high V on vbn)"

  # Every output pulse lies inside one part: the gate is closed at each cut.
  for part in low high; do
    "$tsmeasure" pulses --file "$part/buffer.dat" --outp 'v(outp)' --outn 'v(outn)' --half 'v(half)' \
      --period 166.6667e-12 --vdd "$SIGNOFF_VDD" > "$part/pulses.fig" 2> "$part/pulses.err" ||
      fail "tsmeasure pulses failed on part $part: $(cat "$part/pulses.err")"
  done

  # A figure read inside "$(...)" of a printed line would not stop the script, so each is
  # read into a variable first.
  local name
  declare -A low high
  for name in min_pulse_pct pulses; do
    low[$name]=$(figure "$name" low/pulses.fig)
    high[$name]=$(figure "$name" high/pulses.fig)
  done
  for name in swing_min_mvpp out_gate_ns ack_margin_ns; do
    low[$name]=$(figure "$name" low/buffer.log)
    high[$name]=$(figure "$name" high/buffer.log)
  done
  local kill powerup= supply bias_move
  bias_move=$(figure vbn_move_mv low/buffer.log)
  kill=$(figure kill_ns high/buffer.log)
  # The power-up run must have lasted until the buffer was up.
  local powerup_low= powerup_settle= powerup_release=
  if [ ${#runs[@]} = 3 ]; then
    powerup=$(figure powerup_max_mv powerup/buffer.log)
    powerup_low=$(figure powerup_low_mv powerup/buffer.log)
    powerup_settle=$(figure powerup_settle_mv powerup/buffer.log)
    powerup_release=$(figure powerup_release_ns powerup/buffer.log)
    awk -v d="$powerup_settle" 'BEGIN { exit !(d < 10 && d > -10) }' ||
      fail "the clock level still moved $powerup_settle mV over the power-up run's last 10 ns"
  fi
  supply=$(figure supply_full_ma low/buffer.log)

  echo "min_pulse_pct = $(least "${low[min_pulse_pct]}" "${high[min_pulse_pct]}")"
  echo "pulses = $(calc "${low[pulses]} + ${high[pulses]}")"
  echo "swing_min_mvpp = $(least "${low[swing_min_mvpp]}" "${high[swing_min_mvpp]}")"
  echo "out_gate_ns = $(greatest "${low[out_gate_ns]}" "${high[out_gate_ns]}")"
  echo "ack_margin_ns = $(least "${low[ack_margin_ns]}" "${high[ack_margin_ns]}")"
  echo "kill_ns = $kill"
  if [ -n "$powerup" ]; then
    echo "powerup_max_mv = $powerup"
    echo "powerup_low_mv = $powerup_low"
    echo "powerup_settle_mv = $powerup_settle"
    echo "powerup_release_ns = $powerup_release"
  fi
  echo "supply_full_ma = $supply"
  echo "vbn_move_mv = $bias_move"

  local cpu_total=0 seconds
  for index in "${runs[@]}"; do
    part=${parts[index - 1]}
    seconds=$(cpu_seconds "$part/buffer.times")
    echo "cpu_${part}_s = $seconds"
    cpu_total=$(calc "$cpu_total + $seconds")
  done
  echo "cpu_buffer_s = $cpu_total"
}

# One line, so that bash has read all of it before the long runs start
main "$@"; exit
