#!/usr/bin/env bash
# Every band at all four Vctrl points, from bench osc's run deck: bands.sh RUN_FOLDER
set -e -o pipefail
folder=$1
[ -f "$folder/run.sp" ] && [ -f "$folder/run.log" ] ||
  { echo "error: no run of bench osc in $folder" >&2; exit 1; }
cd "$folder"

# signoff brings the kit's models in its own way, so a run by hand needs the kit's start-up file
[ -n "$PDK_ROOT" ] || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .spiceinit
echo "set num_threads=1" >> .spiceinit

# The deck prints four points a band only when it runs as a lane (band_first and
# band_last set), as bench blocks runs it. Two lanes of eight bands run at once, on the
# stand-in load that the bench's run was given (standin.options, from benches/lib/standin.txt).
fits=($(grep -E '^-D cfit[0-9]+=[0-9.eE+-]+$' standin.options 2> /dev/null || true))
[ "${#fits[@]}" -gt 0 ] || { echo "error: no stand-in options (-D cfitN=C) in $folder/standin.options" >&2; exit 1; }
lanes=()
for lane in 0 1; do
  ( set +e
    PDK=ihp-sg13g2 ngspice -D band_first=$((8 * lane)) -D band_last=$((8 * lane + 7)) "${fits[@]}" -b run.sp \
      > "bands_$lane.log" 2>&1
    echo $? > "bands_$lane.rc"
    times > "bands_$lane.times" ) &
  lanes+=($!)
done
for lane in "${lanes[@]}"; do
  wait "$lane"
done

for lane in 0 1; do
  log=bands_$lane.log
  [ "$(cat "bands_$lane.rc")" = 0 ] || { echo "error: ngspice failed, see $folder/$log" >&2; exit 1; }
  if grep -qiE 'timestep too small|simulation\(s\) aborted|fatal|cannot open|could not find|^Error|failed!$' "$log"; then
    echo "error: the lane did not complete, see $folder/$log" >&2; exit 1
  fi
  grep -q '^osc_failures = 0$' "$log" || { echo "error: a band did not oscillate, see $folder/$log" >&2; exit 1; }
done

# CPU seconds of each lane, from the second line of `times`
total=0
for lane in 0 1; do
  seconds=$(awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "%.1f", u[1]*60 + u[2] + s[1]*60 + s[2] }' \
    "bands_$lane.times")
  echo "cpu_bands_${lane}_s = $seconds"
  total=$(awk -v a="$total" -v b="$seconds" 'BEGIN { printf "%.1f", a + b }')
done
echo "cpu_bands_s = $total"
