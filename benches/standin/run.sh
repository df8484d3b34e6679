#!/usr/bin/env bash
# Bench standin: the oscillator deck's stand-in load fitted to the output buffer (benches/osc.sp,
# fit mode) at the corner's process, R, C and VDD, at its own temperature and at -40 and
# 125 C, where bench drift reads the curves (STANDIN_ENDS, "-40 125" unless set; make
# osc-standin sets it empty at the crossing corners). It writes the rows of
# benches/lib/standin.txt into its run folder (standin.txt); make osc-standin gathers them.
# No row reads this bench.
set -e -o pipefail

fail() { echo "error: $*" >&2; exit 1; }

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/lib/figures.sh"
source "$root/benches/lib/levels.sh"
source "$root/benches/lib/decks.sh"
source "$root/benches/lib/processes.sh"

jobs=()
trap 'for job in "${jobs[@]}"; do kill_tree "$job"; done' EXIT

main() {
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}"
  : "${SIGNOFF_PROCESS:?}" "${SIGNOFF_RES:?}" "${SIGNOFF_CAP:?}" "${PDK_ROOT:?}"
  enter_run_folder "$root"
  copy_deck "$root/benches/osc.sp" osc "$root"

  # the bands of the fit, as the deck fits them when run alone (its fitbands line)
  local fit_bands
  fit_bands=$(sed -n 's/^ *set fitbands = ( \([0-9 ]*[0-9]\) )$/\1/p' osc.sp)
  [ -n "$fit_bands" ] || fail "no fitbands line in benches/osc.sp"

  # every fit at once, one folder a temperature; a later .temp line wins over the header's
  local temps temp band name
  temps=$(printf '%s\n' "$SIGNOFF_TEMP" ${STANDIN_ENDS--40 125} | awk '!seen[$1 + 0]++')
  for temp in $temps; do
    sed "/^\.include levels\.spice$/a .temp $temp" osc.sp > "osc_t$temp.sp"
    for band in $fit_bands; do
      name=fit_t${temp}_b$band
      simulate "$name" "osc_t$temp" -D fit_band="$band" &
      jobs+=($!)
    done
  done
  local job
  for job in "${jobs[@]}"; do
    wait "$job" || fail "a fit run did not finish"
  done
  jobs=()

  local row value total=0 seconds rows="# bands: $fit_bands"
  for temp in $temps; do
    row="$SIGNOFF_PROCESS $SIGNOFF_RES $SIGNOFF_CAP $SIGNOFF_VDD $temp"
    for band in $fit_bands; do
      name=fit_t${temp}_b$band
      check_run "$name"
      awk -v t="$temp" '/^Doing analysis at TEMP =/ { seen = 1; if ($6 + 0 != t + 0) bad = 1 }
        END { exit !(seen && !bad) }' "$name.log" || fail "$name did not run at $temp C"
      [ "$(figure osc_failures "$name.log")" = 0 ] || fail "the oscillator did not start in $name"
      value=$(figure "cfit${band}_ff" "$name.log")
      row+=" $value"
      echo "standin_t${temp/-/m}_cfit${band}_ff = $value"
      grep -E '^note: ' "$name.log" || true
      seconds=$(cpu_seconds "$name.times")
      echo "cpu_${name/-/m}_s = $seconds"
      total=$(calc "$total + $seconds")
    done
    rows+=$'\n'"$row"
  done
  echo "$rows" > standin.txt
  echo "cpu_standin_s = $total"
}

main "$@"; exit
