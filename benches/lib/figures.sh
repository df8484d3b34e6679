# Sourced by the bench scripts that run ngspice decks and read figures from their logs.

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

number_pattern='-?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?'

# One figure from a log or figure file, or fail
figure() {
  local value
  value=$(grep -iE "^$1 = $number_pattern\$" "$2" | tail -1 | awk '{ print $3 }' || true)
  [ -n "$value" ] || fail "no figure $1 in $2"
  echo "$value"
}

# Seconds of user plus system time of the children, from the second line of `times`
cpu_seconds() {
  awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f\n", u[1]*60 + u[2] + s[1]*60 + s[2] }' "$1"
}

# Runs one deck in the run folder and keeps its exit code and CPU time: a run's name, and
# for a second run of a deck, the deck and ngspice's options
simulate() {
  local name=$1 deck=${2:-$1}
  shift $(( $# > 1 ? 2 : 1 ))
  ( set +e
    PDK=ihp-sg13g2 ngspice "$@" -b "$deck.sp" > "$name.log" 2>&1
    echo $? > "$name.rc"
    times > "$name.times" )
}

# The bias block's own operating point (bias_op.txt, from bias_op.sp at the corner) as lines
# of KIND (ic or nodeset), its node names under PREFIX
bias_point() {
  local kind=$1 prefix=$2
  [ -s bias_op.txt ] || fail "bias_op.sp wrote no operating point"
  awk -v kind="$kind" -v prefix="$prefix" '$2 == "=" && $1 ~ /^(vbn|vbg|xbias\.[a-z0-9_]+)$/ {
    printf ".%s v(%s%s)=%s\n", kind, prefix, $1, $3 }' bias_op.txt
}

# True when a start line of a log's deck named a node that is not in the circuit, which
# ngspice passes over with a warning and so leaves that latch or node free
start_missed() {
  grep -qiE '(ic|nodeset) on non-existent node' "$1"
}

# True when a log holds a transient that stopped short and was not run again. The decks
# that retry a stopped run at a 2 ps step say so in a note line, and only such a stop passes.
stopped_short() {
  local stopped retried
  stopped=$(grep -ciE 'simulation\(s\) aborted' "$1" || true)
  retried=$(grep -cE '^note: .* retried at a 2 ps step$' "$1" || true)
  [ "$stopped" -gt "$retried" ]
}
