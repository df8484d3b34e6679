outbuf through power-up, enable, disable, rate changes and reset, at the tank's least and greatest swing

* swing_low and swing_high are the least and greatest tank swing a side that the oscillator
* bench shows over bands and corners. The deck runs twice. The power-up run raises the
* bias enable with the tank starting at swing_low. The main run starts with the bias up,
* writes six blocks at swing_low and six at swing_high, then drops the bias enable with
* the gate open.
.param swing_low=0.3 swing_high=0.8
.param powerup=0 tbias={powerup ? 0.5n : -1n} tbuf={powerup ? 0.5n : 1n} tdiv={powerup ? 2n : 0}
.param tb={10n+10n/12} t0=8n tsw={t0+6*tb} t1={tsw+10n+5n/12} treset={t1+6*tb+12n}

* The main run can also be cut in two (low=0 or high=0). The low part stops 2.5 ns after
* block 5, one d8 edge past its acknowledge. The high part starts at the state block 6
* meets in the whole run (bias up, gate closed, half low, tank at swing_high) and skips
* tskip, a whole number of 5 ns divider cycles, so that block 6 still comes 8.4 ns in and
* at the same phase of the divider and the tank.
.param low=1 high=1 tskip={low ? 0 : 5n*floor((t1-t0)/5n)}
.param t1s={t1-tskip} tresets={treset-tskip}
.param tstop={powerup ? 20n : (high ? tresets+1n : tsw+2.5n)}

* supply and bias block
VSUP VDD 0 {vdd}
VGND VSS 0 0
BBE be_src VSS V = {vdd}*min(1, max(0, (time - {tbias})/50p)) * (time < {tresets} ? 1 : 0)
BBB bb_src VSS V = {vdd}*min(1, max(0, (time - {tbuf})/50p)) * (time < {tresets} ? 1 : 0)
XRBE be_src bias_on VSS rppd w=1u l=3.62u
XRBB bb_src bias_en VSS rppd w=1u l=3.62u
XCBE bias_on VSS cparasitic c=10f
XCBB bias_en VSS cparasitic c=10f
Xbias bias_on vbn vbg VDD VSS bias
XLBN vbn VSS cparasitic c=5p $ rest of the chip on vbn
XLBG vbg VSS cparasitic c=3p $ oscillator tails on vbg

* Tank stand-in at 6 GHz through 100 ohm a side, falling crossings at tdiv + k/6 GHz. In
* the power-up run it starts with the bias enable and reaches swing_low in 20 ns.
.param amp_start={powerup ? 0 : (low ? swing_low : swing_high)} amp_low={low ? swing_low : swing_high}
.param tramp={low ? tsw : 21n}
VAMP amp VSS PWL(0 {amp_start} 0.5n {amp_start} 20.5n {amp_low}
+ {tramp} {amp_low} {tramp+5n} {swing_high})
BTP tankp VSS V = {vdd} - v(amp)*sin(6.2831853*6e9*(time - {tdiv}))
BTN tankn VSS V = {vdd} + v(amp)*sin(6.2831853*6e9*(time - {tdiv}))
XRTP tankp inp VSS rppd w=2u l=0.5u
XRTN tankn inn VSS rppd w=2u l=0.5u

* Divider clocks from tdiv on, each through the output resistance of its cell. Edge times
* in the 5 ns cycle are those of the divider chain driven by this stand-in at tt; its CML
* edges move under 10 ps and its CMOS edge under 50 ps at slow and fast. The CML swings
* are the least of the three corners. d2's period is not an exact third of a nanosecond,
* so after tskip it takes the phase it has in the whole run.
.param td2={tdiv+187p-tskip+333.33p*ceil((tskip-187p)/333.33p)}
VD2P d2p_src VSS PULSE({vdd-0.32} {vdd} {td2} 30p 30p 136.67p 333.33p)
VD2N d2n_src VSS PULSE({vdd} {vdd-0.32} {td2} 30p 30p 136.67p 333.33p)
XRD2P d2p_src d2p VSS rppd w=2u l=3.2u
XRD2N d2n_src d2n VSS rppd w=2u l=3.2u
VD4P d4p_src VSS PWL(0p {vdd} 265p {vdd} 325p {vdd-0.45} 590p {vdd-0.45} 650p {vdd} 928p {vdd}
+ 988p {vdd-0.45} 1598p {vdd-0.45} 1658p {vdd} 1932p {vdd} 1992p {vdd-0.45} 2257p {vdd-0.45}
+ 2317p {vdd} 2599p {vdd} 2659p {vdd-0.45} 2923p {vdd-0.45} 2983p {vdd} 3266p {vdd}
+ 3326p {vdd-0.45} 3590p {vdd-0.45} 3650p {vdd} 3932p {vdd} 3992p {vdd-0.45} 4257p {vdd-0.45}
+ 4317p {vdd} 4599p {vdd} 4659p {vdd-0.45} 4923p {vdd-0.45} 4983p {vdd} 5000p {vdd}) r=0 td={tdiv}
VD4N d4n_src VSS PWL(0p {vdd-0.45} 265p {vdd-0.45} 325p {vdd} 590p {vdd} 650p {vdd-0.45}
+ 928p {vdd-0.45} 988p {vdd} 1598p {vdd} 1658p {vdd-0.45} 1932p {vdd-0.45} 1992p {vdd}
+ 2257p {vdd} 2317p {vdd-0.45} 2599p {vdd-0.45} 2659p {vdd} 2923p {vdd} 2983p {vdd-0.45}
+ 3266p {vdd-0.45} 3326p {vdd} 3590p {vdd} 3650p {vdd-0.45} 3932p {vdd-0.45} 3992p {vdd}
+ 4257p {vdd} 4317p {vdd-0.45} 4599p {vdd-0.45} 4659p {vdd} 4923p {vdd} 4983p {vdd-0.45}
+ 5000p {vdd-0.45}) r=0 td={tdiv}
XRD4P d4p_src d4p VSS rppd w=1u l=5.9u
XRD4N d4n_src d4n VSS rppd w=1u l=5.9u
VD8 d8_src VSS PWL(0p 0 158p 0 208p {vdd} 795p {vdd} 845p 0 2491p 0 2541p {vdd} 3130p {vdd}
+ 3180p 0 3825p 0 3875p {vdd} 4463p {vdd} 4513p 0 5000p 0) r=0 td={tdiv}
XRD8 d8_src d8 VSS rppd w=1u l=3.62u
XCD2P d2p VSS cparasitic c=12f $ first 2/3 cell's clock pairs
XCD2N d2n VSS cparasitic c=12f
XCD4P d4p VSS cparasitic c=12f $ second 2/3 cell's clock pairs
XCD4N d4n VSS cparasitic c=12f
XCD8 d8 VSS cparasitic c=10f $ CMOS 2/3 cell

* Register bits from the logic through 1 kohm. A write block of tb = 10 10/12 ns writes
* en high together with a change of half (a combined write) at its start and en low
* 2.4 ns later, and each block meets the 5 ns divider cycle 10/12 ns later than the one
* before. The swing_high blocks are 5/12 ns later again, so the twelve blocks take twelve
* phases. The reset block writes en and half high and the bias enable falls 10 ns later.
VENA ena VSS PWL(0 0 0.05n {vdd} 2.4n {vdd} 2.45n 0 {tb} 0) r=0 td={t0}
VENB enb VSS PWL(0 0 0.05n {vdd} 2.4n {vdd} 2.45n 0 {tb} 0) r=0 td={t1s}
VHA ha VSS PWL(0 0 0.05n {vdd} {tb} {vdd} {tb+0.05n} 0 {2*tb} 0) r=0 td={t0}
VHB hb VSS PWL(0 0 0.05n {vdd} {tb} {vdd} {tb+0.05n} 0 {2*tb} 0) r=0 td={t1s}
BEN en_src VSS V = {powerup ? 0 : 1} * ({low} * (time < {tsw} ? v(ena) : 0)
+ + {high} * (time > {t1s-1n} && time < {t1s+6*tb-1n} ? v(enb) : 0)
+ + {vdd}*min(1, max(0, (time - ({tresets-10n}))/50p)) * (time < {tresets} ? 1 : 0))
BHF half_src VSS V = {powerup ? 0 : 1} * ({low} * (time < {tsw} ? v(ha) : 0)
+ + {high} * (time > {t1s-1n} && time < {t1s+6*tb-1n} ? v(hb) : 0)
+ + {vdd}*min(1, max(0, (time - ({tresets-10n}))/50p)))
XREN en_src en VSS rppd w=1u l=3.62u
XRHF half_src half VSS rppd w=1u l=3.62u
XCENW en VSS cparasitic c=10f
XCHFW half VSS cparasitic c=10f

XDUT inp inn d2p d2n d4p d4n d8 en half bias_en vbn outp outn gate_closed VDD VSS outbuf
XCGC gate_closed VSS cparasitic c=10f $ logic input and wire

* sampler input and its wire, each side
XCSP outp VSS cap_cmim w=5.77u l=5.77u
XCSN outn VSS cap_cmim w=5.77u l=5.77u
XCWP outp VSS cparasitic c=20f
XCWN outn VSS cparasitic c=20f

* A 6.667 ps step (25 points a 6 GHz cycle) gave every figure of the 5 ps step at tt within
* 0.1% (min_pulse_pct 42.496 against 42.534, swing_min_mvpp 613.3 against 613.7) with 20%
* fewer time points; the 5 ps step had matched the 3.333 ps step as closely.
.options method=trap
.tran 6.667p {tstop} 0 6.667p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Bench buffer runs the deck in three processes (ngspice -D part=N): the power-up run
* (part 1), the main run's blocks at swing_low (part 2), and its blocks at swing_high with
* the reset (part 3). With no part the deck runs all of it, the main run in one piece.
if $?part
  let runpart = $part
else
  let runpart = 0
end

* power-up run: the output must stay off while the kill releases and the bias comes up
if runpart = 0 | runpart = 1
  alterparam powerup=1
  reset
  tran 6.667p 20n 0 6.667p
  let out_diff = v(outp) - v(outn)
  let powerup_max = 1e30
  meas tran powerup_max max out_diff from=1n to=20n
  if powerup_max > 1e29
    echo "error: no power-up output"
  else
    let powerup_max_mv = powerup_max*1000
    echo "powerup_max_mv = $&powerup_max_mv"
  end
end

if runpart = 0 | runpart > 1
  alterparam powerup=0
  if runpart = 2
    alterparam high=0
  end
  if runpart = 3
    alterparam low=0
  end
  reset
  run
  wrdata buffer.dat v(outp) v(outn) v(half)
  let out_diff = v(outp) - v(outn)
  let vgate = v(gate_closed)

  * the bias at the run's start, equal in parts 2 and 3 when they draw the same mismatch
  let vbn_start_v = v(vbn)[0]
  echo "vbn_start_v = $&vbn_start_v"

  * Each block: the gate-closed acknowledge after en falls, and the last output edge before it
  let tb = 10e-9 + 10e-9/12
  let t0 = 8e-9
  let t1 = t0 + 6*tb + 10e-9 + 5e-9/12
  let treset = t1 + 6*tb + 12e-9
  let tskip = 0
  let kfirst = 0
  let klast = 11
  if runpart = 2
    let klast = 5
  end
  if runpart = 3
    let kfirst = 6
    let tskip = 5e-9*floor((t1 - t0)/5e-9)
  end
  let gate_max = 0
  let ack_min = 1
  let swing_min = 10
  let k = kfirst
  while k <= klast
    if k < 6
      let ts = t0 + k*tb
    else
      let ts = t1 - tskip + (k - 6)*tb
    end
    let tfall = ts + 2.4e-9
    let tg = -1
    meas tran tg when vgate=0.6 rise=1 from=$&tfall
    if tg < 0
      echo "error: block $&k: gate_closed did not rise"
      let tg = tfall
    end
    let tl = -1
    meas tran tl when out_diff=0 cross=last from=$&ts to=$&tg
    if tl < 0
      echo "error: block $&k: no output edge before the acknowledge"
      let tl = ts
    end
    let gate = tg - tfall
    let ack = tg - tl
    if gate > gate_max
      let gate_max = gate
    end
    if ack < ack_min
      let ack_min = ack
    end

    * swing over 0.7 ns from 0.3 ns after the gate opens, blocks 0 and 6 at half rate, 1 and 7 at full
    if k = 0 | k = 1 | k = 6 | k = 7
      let topen = -1
      meas tran topen when out_diff=0 cross=1 from=$&ts
      if topen < 0
        echo "error: block $&k: the gate did not open"
          let topen = ts
      end
      let wfrom = topen + 0.3e-9
      let wto = topen + 1.0e-9
      let whi = 1e30
      let wlo = 1e30
      meas tran whi max out_diff from=$&wfrom to=$&wto
      meas tran wlo min out_diff from=$&wfrom to=$&wto
      if whi > 1e29 | wlo > 1e29
        echo "error: block $&k: no swing"
          let whi = 0
        let wlo = 0
      end
      let swing = (whi - wlo)*1000
      echo "block $&k swing $&swing mVpp"
      if swing < swing_min*1000
        let swing_min = swing/1000
      end
      if k = 1
        let supply_a = 1e30
        meas tran supply_a avg i(vsup) from=$&wfrom to=$&wto
        if supply_a > 1e29
          echo "error: no supply current"
            else
          let supply_full_ma = -supply_a*1000
          echo "supply_full_ma = $&supply_full_ma"
        end
      end
    end
    echo "block $&k: gate closed $&gate s after en fell, $&ack s after the last output edge"
    let k = k + 1
  end
  let out_gate_ns = gate_max*1e9
  let ack_margin_ns = ack_min*1e9
  let swing_min_mvpp = swing_min*1000
  echo "out_gate_ns = $&out_gate_ns"
  echo "ack_margin_ns = $&ack_margin_ns"
  echo "swing_min_mvpp = $&swing_min_mvpp"

  * reset: the bias enable falls with the gate open at half rate
  if runpart = 0 | runpart = 3
    let tkfrom = treset - tskip - 1e-9
    let tkto = treset - tskip + 1e-9
    let tk = -1
    meas tran tk when out_diff=0 cross=last from=$&tkfrom to=$&tkto
    if tk < 0
      echo "error: no output edge at the reset"
    else
      let kill_ns = (tk - treset + tskip)*1e9
      echo "kill_ns = $&kill_ns"
    end
  end
end
.endc
.end
