bias: mirror currents, start-up and supply current

* supplies; the block has its own so its current is read alone
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vmeas vdrain 0 0.6

* enable from a kit buffer, 50 ps edges at its input
Ven enin 0 pulse(0 {vdd} 100n 50p 50p 2u 4u)
Xdrv en enin vdd 0 sg13g2_buf_1
Xbias en vbn vbg vddb 0 bias

* estimated mirror-gate loads: pump, dividers and buffer on vbn, the 450 oscillator tail units on vbg
Xlbn vbn 0 cparasitic c=7p
Xlbg vbg 0 cparasitic c=5p

* w=2u l=0.5u mirrors at 0.6 V drain
Vibn vdrain dbn 0
Xmbn dbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
Vibg vdrain dbg 0
Xmbg dbg vbg 0 0 sg13_lv_nmos w=2u l=0.5u

.control
set num_threads=1
tran 0.2n 1.1u
let ibn = i(vibn)
let ibg = i(vibg)
meas tran ibn_end avg ibn from=1.0u to=1.1u
meas tran ibg_end avg ibg from=1.0u to=1.1u
meas tran idd_end avg i(vddb) from=1.0u to=1.1u
meas tran idd_off avg i(vddb) from=50n to=100n
let ten = -1
meas tran ten when v(en)=0.6 rise=1
if ten < 0
  echo "error: enable edge not found"
  quit 1
end

* Last time either current is outside 1% of its final value. Outputs that never
* came up (under 1 uA at the end) have not started within the 1 us window, so that
* window is reported as the start-up time.
let up = 0
if ibn_end > 1e-6 and ibg_end > 1e-6
  let up = 1
end
let tset = -1
if up > 0
  let ebn = abs(ibn/ibn_end - 1)
  let ebg = abs(ibg/ibg_end - 1)
  let eboth = (ebn + ebg + abs(ebn - ebg))/2
  meas tran tset when eboth=0.01 cross=last
  if tset < 0
    echo "error: start-up crossing not found"
    quit 1
  end
else
  let tset = 1.1e-6
end

let ibn_ua = ibn_end*1e6
let ibg_ua = ibg_end*1e6
let idd_ma = -idd_end*1e3
let idd_off_ua = -idd_off*1e6
let startup_ns = (tset - ten)*1e9
echo "ibn_ua = $&ibn_ua"
echo "ibg_ua = $&ibg_ua"
echo "idd_ma = $&idd_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "bias_up = $&up"
echo "startup_ns = $&startup_ns"
.endc
.end
