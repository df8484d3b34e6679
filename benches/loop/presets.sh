# Loop presets per corner, sourced by the loop benches.
#
# Band and trim come from the oscillator bench (benches/osc.sp) at each corner: the band
# whose 6 GHz point sits nearest the middle of 0.35 to 0.80 V, and the trim that brings
# (10 + trim) x 20 uA times the band's gain at 6 GHz nearest 300 uA x 350 MHz/V.
#   tt    band 6 at 0.546 V, 347 MHz/V (band 7 at 0.717 V)
#   slow  band 4 at 0.678 V, 239 MHz/V (band 3 at 0.454 V)
#   fast  band 9 at 0.636 V, 397 MHz/V (band 8 at 0.491 V)
# Vctrl is the lock point of the whole loop at that corner, which sits below the bench's
# figure because the bias block's tail current differs from the bench's 20 uA: 35 mV at
# tt, 0.14 V at slow (doc/runs.md).
loop_presets() {
  case "$1" in
    tt)   band=6; trim=5;  vctrl=0.511 ;;
    slow) band=4; trim=12; vctrl=0.540 ;;
    fast) band=9; trim=3;  vctrl=0.614 ;;
    *) echo "error: no loop preset for corner $1" >&2; return 1 ;;
  esac
  band=${LOOP_BAND:-$band}
  trim=${LOOP_TRIM:-$trim}
  vctrl=${LOOP_VCTRL:-$vctrl}
}
