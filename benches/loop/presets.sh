# Loop presets per corner, sourced by the loop benches.
#
# Band and Vctrl come from the oscillator bench (benches/osc.sp, on the bias block) at each
# corner: the band whose 6 GHz point sits nearest the middle of 0.35 to 0.80 V, and that
# point as Vctrl. The trim is the logic's own table entry for that band (rtl/trim_table.svh),
# so the loop runs as calibration would leave it and the model's phase step matches.
#   tt    band 6 at 0.568 V, trim 7
#   slow  band 3 at 0.521 V, trim 10
#   fast  band 9 at 0.588 V, trim 2
loop_presets() {
  case "$1" in
    tt)   band=6; trim=7;  vctrl=0.568 ;;
    slow) band=3; trim=10; vctrl=0.521 ;;
    fast) band=9; trim=2;  vctrl=0.588 ;;
    *) echo "error: no loop preset for corner $1" >&2; return 1 ;;
  esac
  band=${LOOP_BAND:-$band}
  trim=${LOOP_TRIM:-$trim}
  vctrl=${LOOP_VCTRL:-$vctrl}
}
