#!/usr/bin/env bash
# Phase noise by source from tsmodel spectrum: phase_noise.sh SPECTRUM FIGURES TREE OUT_PNG
set -e -o pipefail
spectrum=$1; figures=$2; tree=$3; out=$4

figure() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$figures")
  [ -n "$value" ] || { echo "error: no $1 in $figures" >&2; exit 1; }
  echo "$value"
}

[ "$(head -1 "$spectrum")" = "# offset_hz total vco cp lpf ref div bias" ] ||
  { echo "error: $spectrum does not start with the spectrum's header" >&2; exit 1; }
[ "$(grep -vc '^#' "$spectrum")" -gt 10 ] || { echo "error: $spectrum holds too few points" >&2; exit 1; }

# key titles carry each source's share of the jitter
declare -A name=([vco]="oscillator devices" [cp]="pump" [lpf]="filter resistors" [ref]="reference buffer"
                 [div]="divider chain" [bias]="bias block, through tails and pump")
declare -A title
for source in vco cp lpf ref div bias; do
  title[$source]=$(printf '%s, %.3f ps' "${name[$source]}" "$(figure "model_jitter_${source}_ps")")
done
total=$(printf '%.2f' "$(figure model_jitter_ps)")
band=$(figure model_jitter_band)

gnuplot <<END
set terminal pngcairo size 800,500 font ",10"
set output "$out"
set title "Closed-loop phase noise at 6 GHz by source, model estimate (tt, band $band)"
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set format x "10^{%L}"
set xrange [1e4:1e8]
set yrange [-170:-60]
set grid
set key top right
set bmargin 6
set label 1 "tsmodel spectrum --params model/params/tt.txt, tree $tree" at screen 0.02,0.05 font ",9"
set label 2 "10 kHz to 100 MHz: $total ps rms, an estimate from device noise and simulated sensitivities" at screen 0.02,0.02 font ",9"
plot "$spectrum" using 1:2 with lines lw 3 lc rgb "black" title "sum, $total ps", \
     "" using 1:8 with lines lw 2 lc rgb "#d62728" title "${title[bias]}", \
     "" using 1:4 with lines lw 2 lc rgb "#1f77b4" title "${title[cp]}", \
     "" using 1:3 with lines lw 2 lc rgb "#2ca02c" title "${title[vco]}", \
     "" using 1:5 with lines lw 2 lc rgb "#9467bd" title "${title[lpf]}", \
     "" using 1:6 with lines lw 2 dt 2 lc rgb "#8c564b" title "${title[ref]}", \
     "" using 1:7 with lines lw 2 dt 3 lc rgb "#e377c2" title "${title[div]}"
END
