bias: mirror currents, start-up and supply current, and the oscillator's tails behind their filter

* supplies; the block has its own so its current is read alone
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vmeas vdrain 0 0.6

* Enable and park from kit buffers, 50 ps edges at their inputs. park is high from reset,
* as the logic holds it through the bias wait and the band search, and falls at 1.2 us.
Ven enin 0 pulse(0 {vdd} 100n 50p 50p 100u 200u)
Xdrv en enin vdd 0 sg13g2_buf_1
Vpark parkin 0 pulse({vdd} 0 1.2u 50p 50p 100u 200u)
Xdrvp park parkin vdd 0 sg13g2_buf_1
Xbias en vbn vbg vddb 0 bias

* estimated mirror-gate load of the pump, dividers and buffer on vbn
Xlbn vbn 0 cparasitic c=7p

* the oscillator's tail filter and its 450 tail units, drains at their operating point
XWbg vbg 0 cparasitic c=5f
Xtail vbg vtail park vdd 0 tailbias
Vsp vsp 0 0.43
Vitail vsp dtail 0
Xtails dtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u m=450

* w=2u l=0.5u mirrors at 0.6 V drain
Vibn vdrain dbn 0
Xmbn dbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u
Vibg vdrain dbg 0
Xmbg dbg vbg 0 0 sg13_lv_nmos w=2u l=0.5u

.control
set num_threads=1

* The filter's RC is about 4.5 us, so the run goes on for eight of them after park falls.
* Without a step limit ngspice takes about 30 times the CPU on the quiet part.
tran 0.2n 40u 0 20n
let ibn = i(vibn)
let ibg = i(vibg)
let itail = i(vitail)
let ibn_end = 0
let ibg_end = 0
let idd_end = 0
let idd_off = 0
meas tran ibn_end avg ibn from=1.0u to=1.1u
meas tran ibg_end avg ibg from=1.0u to=1.1u
meas tran idd_end avg i(vddb) from=1.0u to=1.1u
meas tran idd_off avg i(vddb) from=50n to=100n
let ten = -1
meas tran ten when v(en)=0.6 rise=1
let tpark = -1
meas tran tpark when v(park)=0.6 fall=1
if ten < 0 or tpark < 0
  echo "error: enable or park edge not found"
  quit 1
end

* Last time either current is outside 1% of its final value, before park falls. Outputs
* that never came up (under 1 uA at the end) have not started within the 1 us window, so
* that window is reported as the start-up time.
let parked = time lt 1.15u
let up = 0
if ibn_end > 1e-6 and ibg_end > 1e-6
  let up = 1
end
let tset = -1
if up > 0
  let ebn = abs(ibn/ibn_end - 1)
  let ebg = abs(ibg/ibg_end - 1)
  let eboth = (ebn + ebg + abs(ebn - ebg))/2*parked
  meas tran tset when eboth=0.01 cross=last
  if tset < 0
    echo "error: start-up crossing not found"
    quit 1
  end
else
  let tset = 1.1e-6
end

* Tail current: final value with the bypass open and the gate settled, the last 1%
* crossing while parked, the error when the first band count starts (en + 400 ns), the
* step as the bypass opens, and the settled change from parked to open.
let tail_final = 0
let tail_parked = 0
let tail_opened = 0
let gate_parked = 0
let gate_opened = 0
meas tran tail_final avg itail from=39u to=40u
meas tran tail_parked avg itail from=1.1u to=1.2u
meas tran tail_opened avg itail from=1.25u to=1.3u
meas tran gate_parked avg v(vtail) from=1.1u to=1.2u
meas tran gate_opened avg v(vtail) from=1.25u to=1.3u
let tail_up = 0
if up > 0 and tail_parked > 1e-3 and tail_final > 1e-3
  let tail_up = 1
end
let tail_ts = -1
let tail_400 = 0
if tail_up > 0
  let etail = abs(itail/tail_final - 1)*parked
  meas tran tail_ts when etail=0.01 cross=last
  if tail_ts < 0
    echo "error: tail settling crossing not found"
    quit 1
  end
  let tcount = ten + 400n
  let tail_400 = -1
  meas tran tail_400 find itail at=$&tcount
  if tail_400 < 0
    echo "error: tail current at the first count not found"
    quit 1
  end
else
  let tail_ts = tpark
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

let tail_settle_ns = (tail_ts - ten)*1e9
echo "tail_settle_ns = $&tail_settle_ns"
if tail_up > 0
  let tail_ma = tail_final*1e3
  let tail_error_400ns_pct = (tail_400/tail_final - 1)*100
  let tail_release_step_pct = (tail_opened/tail_parked - 1)*100
  let tail_gate_step_mv = (gate_opened - gate_parked)*1e3
  let tail_dc_step_pct = (tail_final/tail_parked - 1)*100
  echo "tail_ma = $&tail_ma"
  echo "tail_error_400ns_pct = $&tail_error_400ns_pct"
  echo "tail_release_step_pct = $&tail_release_step_pct"
  echo "tail_gate_step_mv = $&tail_gate_step_mv"
  echo "tail_dc_step_pct = $&tail_dc_step_pct"
end
.endc
.end
