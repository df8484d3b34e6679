#!/usr/bin/env bash
# Tuning curves from a run log of bench osc: tuning.sh RUN_LOG OUT_PNG
set -e -o pipefail
log=$1; out=$2
data=$(mktemp)
trap 'rm -f "$data"' EXIT

# one line a band: code, frequency at 0.35 V, frequency at 0.80 V
for band in $(seq 0 15); do
  low=$(awk -v name="f${band}_lo_ghz" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$log")
  high=$(awk -v name="f${band}_hi_ghz" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$log")
  [ -n "$low" ] && [ -n "$high" ] || { echo "error: band $band is missing from $log" >&2; exit 1; }
  echo "$band $low $high"
done > "$data"

gnuplot <<END
set terminal pngcairo size 640,420 font ",10"
set output "$out"
set xlabel "Vctrl (V)"
set ylabel "frequency (GHz)"
set xrange [0.3:0.85]
set yrange [5.3:6.6]
set grid
set key off
set title "Oscillator bands, extracted tank, bench osc at tt"
set arrow from 0.3,5.85 to 0.85,5.85 nohead dt 2 lc rgb "gray40"
set arrow from 0.3,6.15 to 0.85,6.15 nohead dt 2 lc rgb "gray40"
plot "$data" using (0.35):2:(0.45):(\$3-\$2) with vectors nohead lw 2 lc rgb "navy"
END
