# Sourced by the bench scripts that run the oscillator deck's curves (benches/osc.sp).
#
# The deck stands a capacitor a side in for the output buffer's tank side, fitted to the
# buffer itself at three bands (the deck's fit mode, -D fit_band=K). The fits are made once
# for each set of conditions by make osc-standin and kept in benches/lib/standin.txt; a
# bench passes a row's fits to the deck as -D cfitK=C (fF). Conditions that the table does
# not hold fail the bench: make osc-standin writes their row.

# The deck's options for these conditions: process, R and C corners, VDD (V), temperature (C)
standin_options() {
  local root=$1 process=$2 res=$3 cap=$4 vdd=$5 temp=$6 table
  table=$root/benches/lib/standin.txt
  [ -f "$table" ] || { echo "error: $table is missing (make osc-standin writes it)" >&2; return 1; }
  awk -v p="$process" -v r="$res" -v c="$cap" -v v="$vdd" -v t="$temp" '
    $1 == "#" && $2 == "bands:" { n = NF - 2; for (i = 1; i <= n; i++) band[i] = $(i + 2); next }
    /^#/ || NF == 0 { next }
    $1 == p && $2 == r && $3 == c && $4 + 0 == v + 0 && $5 + 0 == t + 0 {
      if (!n || NF != 5 + n) { bad = 1; exit }
      for (i = 1; i <= n; i++) printf "-D cfit%s=%s\n", band[i], $(5 + i)
      found = 1; exit
    }
    END { exit !(found && !bad) }' "$table" || {
    echo "error: no stand-in fit for $process, R $res, C $cap, $vdd V, $temp C in $table (make osc-standin writes it)" >&2
    return 1
  }
}
