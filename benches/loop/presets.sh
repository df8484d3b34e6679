# Loop presets per corner, sourced by the loop benches.
#
# Band and Vctrl come from the oscillator curves of bench blocks (benches/osc.sp, on the bias
# block and the extracted tank) at each corner: the band whose 6 GHz point sits nearest the
# middle of 0.35 to 0.80 V, and that point as Vctrl. The trim is the logic's own table entry
# for that band, read from rtl/trim_table.svh, so the loop runs as calibration would leave it
# and the model's phase step matches.
#   tt    band 7 at 0.567 V
#   slow  band 3 at 0.566 V
#   fast  band 12 at 0.603 V
presets_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

# The logic's pump trim of a band, from its reset table (bits 4b+3 to 4b)
table_trim() {
  local table
  table=$(grep -oE "64'h[0-9a-fA-F_]+" "$presets_root/rtl/trim_table.svh" | head -1 | sed "s/64'h//; s/_//g")
  if [ ${#table} != 16 ]; then
    echo "error: no trim table in rtl/trim_table.svh" >&2
    return 1
  fi
  echo $(( 16#${table:$((15 - $1)):1} ))
}

loop_presets() {
  case "$1" in
    tt)   band=7;  vctrl=0.567 ;;
    slow) band=3;  vctrl=0.566 ;;
    fast) band=12; vctrl=0.603 ;;
    *) echo "error: no loop preset for corner $1" >&2; return 1 ;;
  esac
  band=${LOOP_BAND:-$band}
  trim=$(table_trim "$band") || return 1
  trim=${LOOP_TRIM:-$trim}
  vctrl=${LOOP_VCTRL:-$vctrl}
}
