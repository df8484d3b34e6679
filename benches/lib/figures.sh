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

# Operating points of decks that hold the bias block's reference and the regenerative
# divider cells are fragile: gmin and source stepping fail for some solver settings and
# not for others, with no fixed pattern over the corners. The deck includes NAME_op.spice,
# and a short run of its probe branch (ngspice -D probe=1) tries the settings given, in
# order; the first that finds the point is kept in NAME_op.spice and its place in the list
# in NAME_op.setting. With none, NAME.rc is 1 and NAME.log says so.
op_probe() {
  local name=$1 setting index=0
  shift
  for setting in "$@"; do
    index=$((index + 1))
    echo "${setting:+.options $setting}" > "${name}_op.spice"
    PDK=ihp-sg13g2 ngspice -D probe=1 -b "$name.sp" > "${name}_probe$index.log" 2>&1 || continue
    if ! grep -qiE 'op failed|could not be simulated|simulation\(s\) aborted|solution failed' "${name}_probe$index.log"; then
      echo "$index" > "${name}_op.setting"
      return 0
    fi
  done
  echo "no solver setting finds the operating point of $name.sp, see ${name}_probe*.log" > "$name.log"
  echo 1 > "$name.rc"
  return 1
}

# True when a log holds a transient that stopped short and was not run again. The decks
# that retry a stopped run at a 2 ps step say so in a note line, and only such a stop passes.
stopped_short() {
  local stopped retried
  stopped=$(grep -ciE 'simulation\(s\) aborted' "$1" || true)
  retried=$(grep -cE '^note: .* retried at a 2 ps step$' "$1" || true)
  [ "$stopped" -gt "$retried" ]
}
