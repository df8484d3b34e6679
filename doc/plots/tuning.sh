#!/usr/bin/env bash
# Tuning curves from bench osc's run folder after bands.sh: tuning.sh RUN_FOLDER TREE OUT_PNG
set -e -o pipefail
folder=$1; tree=$2; out=$3
data=$(mktemp)
trap 'rm -f "$data"' EXIT

figure() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
  [ -n "$value" ] || { echo "error: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

# Vctrl of the four points
points=()
for index in 0 1 2 3; do
  points+=("$(figure "osc_vctrl_v_$index" "$folder/bands_0.log")")
done

# One block a band: Vctrl, frequency, band. The lanes' end points must equal those of the
# bench's own run, which simulates the same deck at the two ends alone.
for band in $(seq 0 15); do
  log=$folder/bands_$((band / 8)).log
  for index in 0 1 2 3; do
    echo "${points[$index]} $(figure "f${band}_v${index}_ghz" "$log") $band"
  done
  for index in 0 3; do
    awk -v a="$(figure "f${band}_v${index}_ghz" "$log")" -v b="$(figure "f${band}_v${index}_ghz" "$folder/run.log")" \
      'BEGIN { exit !(a - b < 1e-3 && b - a < 1e-3) }' ||
      { echo "error: band $band at point $index differs between the lane and the bench's run" >&2; exit 1; }
  done
  echo
done > "$data"

low=$(figure f_low_ghz "$folder/run.log")
high=$(figure f_high_ghz "$folder/run.log")
overlap=$(figure overlap_mhz "$folder/run.log")

gnuplot <<END
set terminal pngcairo size 800,500 font ",10"
set output "$out"
set title "Oscillator bands on the extracted tank (tt), bench osc"
set xlabel "Vctrl (V)"
set ylabel "frequency (GHz)"
set xrange [0.3:0.87]
set yrange [*:*]
set offsets 0, 0, 0.05, 0.05
set grid
set key off
unset colorbox
set palette defined (0 "#08306b", 8 "#2171b5", 15 "#9ecae1")
set cbrange [0:15]
set bmargin 6
set arrow from 0.3,5.85 to 0.87,5.85 nohead dt 2 lc rgb "gray40"
set arrow from 0.3,6.15 to 0.87,6.15 nohead dt 2 lc rgb "gray40"
set label 3 "5.85 GHz" at 0.305,5.85 offset 0,0.6 font ",8" tc rgb "gray40"
set label 4 "6.15 GHz" at 0.305,6.15 offset 0,0.6 font ",8" tc rgb "gray40"
set label 1 "signoff sim signoff/tilesynth.toml osc --corner tt, then bands.sh, tree $tree" at screen 0.02,0.05 font ",9"
set label 2 sprintf("lowest band %.3f GHz at 0.35 V, highest %.3f GHz at 0.80 V, least overlap %.1f MHz", $low, $high, $overlap) at screen 0.02,0.02 font ",9"
plot "$data" using 1:2:3 with linespoints pt 7 ps 0.6 lw 1.5 lc palette, \
     "" using (\$1 > 0.79 ? \$1 + 0.012 : 1/0):2:(stringcolumn(3)) with labels left font ",8"
END
