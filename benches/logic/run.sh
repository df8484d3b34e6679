#!/usr/bin/env bash
# Logic bench: the Icarus reset test, then the Verilator bench closed around the loop model
set -e -o pipefail

fail() { echo "error: $*" >&2; exit 1; }

# The one line `name = number` of a log, or fail
figure_line() {
  local lines
  lines=$(grep -icE "^$1 = -?[0-9]+\$" "$2" || true)
  [ "$lines" = 1 ] || fail "expected one '$1 = N' line in $2, found $lines"
  grep -iE "^$1 = -?[0-9]+\$" "$2"
}

# The Icarus reset test at each of the reset's starts (reset_tb.sv), and their sum
reset_test() {
  local root=$1 out=$2 start count total=0
  : > "$out/reset.log"
  for start in 0 1 2; do
    iverilog -g2012 -I "$root/rtl" -s reset_tb -P "reset_tb.START=$start" -o "$out/reset_tb_$start.vvp" \
      "$root/benches/logic/reset_tb.sv" "$root"/rtl/*.sv >> "$out/reset.log" 2>&1 \
      || fail "iverilog failed, see $out/reset.log"
    vvp -n "$out/reset_tb_$start.vvp" > "$out/reset_$start.log" 2>&1 \
      || fail "vvp failed, see $out/reset_$start.log"
    count=$(figure_line reset_unknowns "$out/reset_$start.log" | awk '{print $NF}')
    echo "start $start: reset_unknowns = $count" | tee -a "$out/reset.log"
    total=$((total + count))
  done
  echo "reset_unknowns = $total" | tee -a "$out/reset.log"
}

main() {
  local root out params
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
  out=${SIGNOFF_DIR:-$root/build/logic/bench}
  params=${LOGIC_PARAMS:-$root/model/params/tt.txt}
  mkdir -p "$out"

  # Icarus reset test; "reset" runs it alone
  reset_test "$root" "$out" > /dev/null
  grep -E '^start ' "$out/reset.log"
  figure_line reset_unknowns "$out/reset.log"
  [ "${1:-}" = reset ] && return

  # Verilator bench around the model
  [ -f "$params" ] || fail "no parameter file $params"
  cmake -S "$root/benches/logic" -B "$out/build" -DCMAKE_BUILD_TYPE=Release > "$out/build.log" 2>&1 \
    || fail "cmake configure failed, see $out/build.log"
  cmake --build "$out/build" -j2 >> "$out/build.log" 2>&1 || fail "build failed, see $out/build.log"
  "$out/build/logic_bench" "$params" > "$out/bench.log" 2>&1 || fail "logic_bench stopped, see $out/bench.log"
  grep -E '^case ' "$out/bench.log" || true
  grep -E '^[a-z0-9_]+ = ' "$out/bench.log" | grep -v '^failures = ' || true
  figure_line failures "$out/bench.log"
}

# One line, so that bash has read all of it before the run starts
main "$@"; exit
