#!/usr/bin/env bash
# Phase step of the model against the settling run, from bench loop's folder:
# lock.sh LOOP_FOLDER TREE OUT_PNG
set -e -o pipefail
folder=$1; tree=$2; out=$3

figure() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2")
  [ -n "$value" ] || { echo "error: no $1 in $2" >&2; exit 1; }
  echo "$value"
}

# both responses are bare "cycle offset_ps" lines
for name in transistor_step model_step; do
  file=$folder/$name.txt
  [ -s "$file" ] || { echo "error: $file is missing or empty" >&2; exit 1; }
  if grep -vqE '^[0-9]+ -?[0-9.]+(e[-+]?[0-9]+)?$' "$file"; then
    echo "error: $file holds a line that is not 'cycle offset_ps'" >&2; exit 1
  fi
done

lock_error=$(figure lock_error_ps "$folder/tworun.fig")
model_error=$(figure model_error_pct "$folder/compare.fig")
step=$(figure step_ps "$folder/transistor_step.fig")
cycles=$(wc -l < "$folder/transistor_step.txt")

gnuplot <<END
set terminal pngcairo size 800,500 font ",10"
set output "$out"
set title sprintf("Lock transient after a %.0f ps phase step (tt)", $step)
set xlabel "reference cycle"
set ylabel "divider edge after reference edge (ps)"
set xrange [0:$cycles]
set grid
set key at graph 0.97, graph 0.72 right
set yrange [-50:110]
set bmargin 6
set arrow from 0,30 to $cycles,30 nohead dt 2 lc rgb "gray40"
set arrow from 0,-30 to $cycles,-30 nohead dt 2 lc rgb "gray40"
set label 3 "±30 ps, lock limit over the last ten cycles" at graph 0.97, first 30 right offset 0,0.6 font ",8" tc rgb "gray40"
set label 1 "signoff sim signoff/tilesynth.toml loop --corner tt, tree $tree" at screen 0.02,0.05 font ",9"
set label 2 sprintf("lock error over the last ten cycles %.1f ps, model against settling run %.1f%% of the step", $lock_error, $model_error) at screen 0.02,0.02 font ",9"
plot "$folder/transistor_step.txt" using 1:2 with linespoints pt 7 ps 0.5 lw 2 lc rgb "#1f77b4" \
       title "settling run: schematic blocks, oscillator and divider fitted on the extracted tank", \
     "$folder/model_step.txt" using 1:2 with lines lw 2 lc rgb "#d62728" title "model (tsmodel step)"
END
