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
