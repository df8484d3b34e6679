#!/usr/bin/env bash
# tsmodel spectrum: the file's form, its total column and its integral against tsmodel all
set -u
tsmodel=$1
cases=$2
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0
good=$cases/hand_tt.txt

fail() {
  echo "FAIL: $*"
  failures=$((failures + 1))
}

# refusals
if "$tsmodel" spectrum --params "$good" >/dev/null 2>"$scratch/err" || [ "$(grep -c '^error: ' "$scratch/err")" != 1 ]; then
  fail "spectrum without --out is not refused with one error line"
fi
if "$tsmodel" spectrum --params "$good" --out "$scratch/none/spectrum.txt" >/dev/null 2>&1; then
  fail "spectrum into a missing folder exits 0"
fi

"$tsmodel" spectrum --params "$good" --out "$scratch/spectrum.txt" >"$scratch/out" 2>"$scratch/err" || fail "spectrum"
"$tsmodel" all --params "$good" >"$scratch/all.txt" 2>/dev/null || fail "all"
grep -q "estimate" "$scratch/err" || fail "spectrum: no estimate note"
if grep -vqE '^[a-z0-9_]+ = -?[0-9.]+(e[-+]?[0-9]+)?$' "$scratch/out"; then
  fail "spectrum printed a line that is not a figure"
fi

# header, then 201 rows from 10 kHz to 100 MHz of eight numbers each
[ "$(head -1 "$scratch/spectrum.txt")" = "# offset_hz total vco cp lpf ref div bias" ] || fail "spectrum header"
awk 'NR > 1 { if (NF != 8) bad = 1; for (i = 1; i <= NF; i++) if ($i !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) bad = 1; rows++; last = $1 }
     NR == 2 { first = $1 }
     END { exit !(rows == 201 && !bad && first == 10000 && last == 1e+08) }' "$scratch/spectrum.txt" || fail "spectrum rows"

# the total column is the power sum of the sources to the printed precision
awk 'NR > 1 { sum = 0; for (i = 3; i <= 8; i++) sum += 10^($i/10)
              d = 10*log(sum)/log(10) - $2; if (d > 0.002 || d < -0.002) bad = 1 }
     END { exit bad }' "$scratch/spectrum.txt" || fail "total column is not the sum of the sources"

# The jitter figures equal those of tsmodel all, and the file's own integral agrees within 0.5%.
for name in model_jitter_ps model_jitter_vco_ps model_jitter_cp_ps model_jitter_lpf_ps model_jitter_ref_ps \
    model_jitter_div_ps model_jitter_bias_ps model_jitter_band; do
  [ "$(grep "^$name = " "$scratch/out")" = "$(grep "^$name = " "$scratch/all.txt")" ] || fail "$name differs from tsmodel all"
done
file_jitter=$(awk -v f0=6e9 'NR > 1 { s = 0; for (i = 3; i <= 8; i++) s += 2*10^($i/10)
    if (NR > 2) v += 0.5*(s*$1 + ls*lf)*log($1/lf); ls = s; lf = $1 }
    END { printf "%.6g", sqrt(v)/(2*3.14159265358979*f0)*1e12 }' "$scratch/spectrum.txt")
for figure in "$file_jitter" "$(awk '$1 == "spectrum_jitter_ps" { print $3 }' "$scratch/out")"; do
  awk -v a="$figure" -v b="$(awk '$1 == "model_jitter_ps" { print $3 }' "$scratch/all.txt")" \
    'BEGIN { exit !(b > 0 && (a - b)/b < 0.005 && (b - a)/b < 0.005) }' || fail "integral $figure against model_jitter_ps"
done

echo "failures = $failures"
[ "$failures" = 0 ]
