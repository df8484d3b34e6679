# Sourced by the bench scripts that read figures from ngspice logs and figure files.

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
