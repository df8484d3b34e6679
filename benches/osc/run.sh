#!/usr/bin/env bash
# Bench osc: the oscillator deck (benches/osc.sp) run whole at the corner, on the stand-in
# load fitted to the output buffer for the corner's conditions (benches/lib/standin.txt),
# then the deck's figures and its CPU time
set -e -o pipefail

fail() { echo "error: $*" >&2; exit 1; }

root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/lib/figures.sh"
source "$root/benches/lib/levels.sh"
source "$root/benches/lib/decks.sh"
source "$root/benches/lib/standin.sh"

main() {
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}"
  : "${SIGNOFF_PROCESS:?}" "${SIGNOFF_RES:?}" "${SIGNOFF_CAP:?}" "${PDK_ROOT:?}"
  enter_run_folder "$root"

  local options
  options=$(standin_options "$root" "$SIGNOFF_PROCESS" "$SIGNOFF_RES" "$SIGNOFF_CAP" "$SIGNOFF_VDD" "$SIGNOFF_TEMP")
  # kept beside the run, for doc/plots/bands.sh
  echo "$options" > standin.options
  copy_deck "$root/benches/osc.sp" run "$root"
  simulate run run $options
  check_run run

  # the deck's figures as it printed them, then its CPU time
  grep -E "^[a-z0-9_]+ = $number_pattern\$" run.log
  grep -E '^note: ' run.log || true
  echo "cpu_osc_s = $(cpu_seconds run.times)"
}

main "$@"; exit
