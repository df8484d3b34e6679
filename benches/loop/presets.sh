# Loop presets per corner, sourced by the loop benches.
#
# Band, trim and Vctrl come from the oscillator and pump benches (benches/osc.sp and
# benches/cp.sp, both on the bias block) at each corner: the band whose 6 GHz point sits
# nearest the middle of 0.35 to 0.80 V, that point as Vctrl, and the trim whose measured
# pump current at VDD/2 times the band's gain at 6 GHz comes nearest 300 uA x 350 MHz/V.
#   tt    band 6 at 0.568 V, 348 MHz/V, trim 4 (301 uA)
#   slow  band 3 at 0.521 V, 347 MHz/V, trim 9 (305 uA)
#   fast  band 9 at 0.588 V, 427 MHz/V, trim 0 (302 uA, the least the pump gives)
loop_presets() {
  case "$1" in
    tt)   band=6; trim=4;  vctrl=0.568 ;;
    slow) band=3; trim=9;  vctrl=0.521 ;;
    fast) band=9; trim=0;  vctrl=0.588 ;;
    *) echo "error: no loop preset for corner $1" >&2; return 1 ;;
  esac
  band=${LOOP_BAND:-$band}
  trim=${LOOP_TRIM:-$trim}
  vctrl=${LOOP_VCTRL:-$vctrl}
}
