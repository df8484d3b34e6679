#!/usr/bin/env bash
# Whole loop on transistors: writes the deck into $SIGNOFF_DIR, runs it and prints the figures.
set -e -o pipefail

# The whole script is read before it runs, so an edit during a long run is harmless.
main() {
  root=$(cd "$(dirname "$0")/../.." && pwd)
  : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
  tsmeasure=${TSMEASURE:-$root/build/measure/tsmeasure}
  [ -x "$tsmeasure" ] || { echo "error: $tsmeasure is not built" >&2; exit 1; }

  # Preset band, trim and Vctrl per corner
  source "$root/benches/loop/presets.sh"
  loop_presets "$SIGNOFF_CORNER" || exit 1

  # Run length in reference cycles after release, and the preset error
  cycles=${LOOP_CYCLES:-30}
  error=100p
  tstart=18n
  tmax=3.3p

  # Controls: name and level (1 = VDD, 0 = VSS)
  controls="en 1 park 0 hiz 0 guard 0 out_en 1 out_half 0"
  for bit in 0 1 2 3; do
    controls+=" b$bit $(( (band >> bit) & 1 )) t$bit $(( (trim >> bit) & 1 ))"
  done
  control_lines=$(echo $controls | xargs -n 2 | while read -r name level; do
    if [ "$level" = 1 ]; then echo "R$name ctl_hi $name 100"; else echo "R$name 0 $name 100"; fi
  done)

  # Filter preset and a small differential kick to start the oscillator
  ic_lines=".ic v(xcore.cp)=$vctrl v(xcore.vctrl)=$vctrl v(xcore.xlpf.${LOOP_C1_NODE:-nc1})=$vctrl"
  if [ -z "${LOOP_NO_KICK:-}" ]; then
    ic_lines+=$'\n'".ic v(xcore.vco_p)=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v + 0.1 }') v(xcore.vco_n)=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v - 0.1 }')"
  fi

  # Upper levels (vco, pll_core), unless the caller's netlist holds them already
  levels=${LOOP_LEVELS:-}
  if [ -z "$levels" ]; then
    source "$root/benches/lib/levels.sh"
    write_levels "$root" "$SIGNOFF_DIR"
    levels=$SIGNOFF_DIR/levels.spice
  fi

  vhalf=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%g", v/2 }')
  deck=$SIGNOFF_DIR/loop.sp
  awk -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" -v levels="$levels" \
      -v controls="$control_lines" -v ic="$ic_lines" -v vhalf="$vhalf" \
      -v tstart="$tstart" -v tpass1="$(awk -v t=${tstart%n} 'BEGIN{print t+2 "n"}')" \
      -v tearly="$(awk -v t=${tstart%n} 'BEGIN{print t-10.5 "n"}')" -v tmax="$tmax" -v error="$error" -v cycles="$cycles" '
    { gsub(/@HEADER@/, header); gsub(/@NETLIST@/, netlist); gsub(/@LEVELS@/, levels); gsub(/@VHALF@/, vhalf)
      gsub(/@TSTART@/, tstart); gsub(/@TEARLY@/, tearly); gsub(/@TPASS1@/, tpass1); gsub(/@TMAX@/, tmax)
      gsub(/@ERROR@/, error); gsub(/@CYCLES@/, cycles)
      if ($0 == "@CONTROLS@") $0 = controls
      if ($0 == "@IC@") $0 = ic
      print }' "$root/benches/loop/loop.sp.in" > "$deck"

  # ngspice reads the kit's start-up file from the run folder
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$SIGNOFF_DIR/.spiceinit"
  cd "$SIGNOFF_DIR"

  # The start: the bias block's own operating point at this corner, and the states of the
  # divider chain and the output buffer, all under xcore
  [ "$SIGNOFF_HEADER" -ef header.spice ] || ln -sf "$SIGNOFF_HEADER" header.spice
  [ "$SIGNOFF_NETLIST" -ef netlist.spice ] || ln -sf "$SIGNOFF_NETLIST" netlist.spice
  [ -f levels.spice ] || cp "$levels" levels.spice
  cp "$root/benches/blocks/bias_op.sp" .
  PDK=ihp-sg13g2 ngspice -b bias_op.sp > bias_op.log 2>&1 && [ -s bias_op.txt ] \
    || { echo "error: bias_op.sp found no operating point, see $SIGNOFF_DIR/bias_op.log" >&2; exit 1; }
  awk '$2 == "=" && $1 ~ /^(vbn|vbg|xbias\.[a-z0-9_]+)$/ { printf ".ic v(xcore.%s)=%s\n", $1, $3 }
       $2 == "=" && $1 == "vbg" { printf ".ic v(xcore.xvco.vtail)=%s\n", $3 }' bias_op.txt > bias_ic_core.spice
  grep -q 'xvco.vtail' bias_ic_core.spice || { echo "error: bias_op.sp gave no vbg" >&2; exit 1; }
  sed 's/v(/v(xcore./g' "$root"/benches/lib/div2_state.spice "$root"/benches/lib/chain_state.spice \
    "$root"/benches/lib/outbuf_on.spice > core_state.spice
  rm -f loop.txt
  TIMEFORMAT='ngspice_cpu_s = %U'
  { time PDK=ihp-sg13g2 ngspice -b loop.sp > loop.log 2>&1; } 2> cpu.txt \
    || { echo "error: ngspice failed, see $SIGNOFF_DIR/loop.log" >&2; exit 1; }
  if grep -qiE '^(error|.*fatal)|on non-existent node' loop.log || [ ! -s loop.txt ]; then
    echo "error: simulation incomplete, see $SIGNOFF_DIR/loop.log" >&2; exit 1
  fi

  number='-?[0-9.]+(e[-+]?[0-9]+)?'
  preset=$(grep -iE "^preset_error_ps = $number\$" loop.log | awk '{ print $3 }' || true)
  release=$(grep -iE "^release_s = $number\$" loop.log | awk '{ print $3 }' || true)
  [ -n "$preset" ] && [ -n "$release" ] || { echo "error: the preset was not measured, see $SIGNOFF_DIR/loop.log" >&2; exit 1; }

  "$tsmeasure" lock --file loop.txt --ref 'v(ref_clk)' --div 'v(div_clk)' \
    --osc 'v(xcore.vco_p)' --oscn 'v(xcore.vco_n)' --up 'v(xcore.up)' --dn 'v(xcore.dn)' \
    --supply 'i(vdd)' --vdd "$SIGNOFF_VDD" --ratio 30 --cycles 10 --release "$release" --expect up \
    | tee figures.txt
  echo "preset_error_ps = $preset"
}

main "$@"; exit
