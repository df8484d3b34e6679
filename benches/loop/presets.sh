# Loop presets per corner, sourced by the loop benches.
#
# Band and Vctrl come from the oscillator curves of bench blocks (benches/osc.sp, on the bias
# block and the extracted tank) at each corner: the band whose 6 GHz point sits nearest the
# middle of 0.35 to 0.80 V, and that point as Vctrl. The trim is the logic's own table entry
# for that band (rtl/trim_table.svh), so the loop runs as calibration would leave it and the
# model's phase step matches.
#   tt    band 7 at 0.589 V, trim 10
#   slow  band 3 at 0.621 V, trim 15
#   fast  band 12 at 0.618 V, trim 4
loop_presets() {
  case "$1" in
    tt)   band=7;  trim=10; vctrl=0.589 ;;
    slow) band=3;  trim=15; vctrl=0.621 ;;
    fast) band=12; trim=4;  vctrl=0.618 ;;
    *) echo "error: no loop preset for corner $1" >&2; return 1 ;;
  esac
  band=${LOOP_BAND:-$band}
  trim=${LOOP_TRIM:-$trim}
  vctrl=${LOOP_VCTRL:-$vctrl}
}
