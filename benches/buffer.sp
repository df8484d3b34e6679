outbuf through power-up, enable, disable, rate changes and reset, at the tank's least and greatest swing

* tank_low_vpp and tank_high_vpp are the least and greatest peak-to-peak swing a side that
* bench osc gives the tank over the bands that can lock at the corner. The script passes
* them on the command line (-D), and the stand-in's amplitude is half of each. The deck runs
* twice. The power-up run raises the bias enable with the tank growing to tank_low_vpp. The
* main run starts with the bias up, writes six blocks at tank_low_vpp and six at
* tank_high_vpp, then drops the bias enable with the gate open.
.param tank_low_vpp=0 tank_high_vpp=0
.param swing_low={tank_low_vpp/2} swing_high={tank_high_vpp/2}
.param powerup=0 tbias={powerup ? 0.5n : -1n} tbuf={powerup ? 0.5n : 1n} tdiv={powerup ? 2n : 0}
.param tb={10n+10n/12} t0=8n tsw={t0+6*tb} t1={tsw+10n+5n/12} treset={t1+6*tb+12n}

* The main run can also be cut in two (low=0 or high=0). The low part stops 2.5 ns after
* block 5, one d8 edge past its acknowledge. The high part starts at the state block 6
* meets in the whole run (bias up, gate closed, half low, tank at swing_high) and skips
* tskip, a whole number of 5 ns divider cycles, so that block 6 still comes 8.4 ns in and
* at the same phase of the divider and the tank.
.param low=1 high=1 tskip={low ? 0 : 5n*floor((t1-t0)/5n)}
.param t1s={t1-tskip} tresets={treset-tskip}
.param tstop={powerup ? 80n : (high ? tresets+1n : tsw+2.5n)}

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

* Tank stand-in at 6 GHz through 100 ohm a side, falling crossings at tdiv + k/6 GHz. It is
* at rest at the operating point and grows over the first 0.5 ns of the main run. In the
* power-up run it starts with the bias enable and reaches swing_low in 20 ns.
.param amp_start={powerup ? 0 : (low ? swing_low : swing_high)} amp_low={low ? swing_low : swing_high}
.param tramp={low ? tsw : 21n}
VAMP amp VSS PWL(0 0 0.5n {amp_start} 20.5n {amp_low}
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

* Start. The operating point is taken with every clock at rest, the kit flip-flops cleared
* (bias_en and run low) and each CML latch of the buffer held off, q low and qb high, by
* .ic. bias_start.spice holds the bias block's own operating point as .ic lines, which the
* script takes from a run of bias_op.sp at the corner. In the power-up run the bias enable
* is low, every tail is dead and both outputs of each latch sit at VDD, and bias_start.spice
* is empty there.
.include bias_start.spice
.param held={powerup ? 0 : 1}
.ic v(xdut.xe4.m)={vdd-held*0.48} v(xdut.xe4.mb)={vdd} v(xdut.e4)={vdd-held*0.48} v(xdut.e4b)={vdd}
.ic v(xdut.xh4.m)={vdd-held*0.48} v(xdut.xh4.mb)={vdd} v(xdut.h4)={vdd-held*0.48} v(xdut.h4b)={vdd}
.ic v(xdut.xe5.m)={vdd-held*0.48} v(xdut.xe5.mb)={vdd} v(xdut.e5)={vdd-held*0.48} v(xdut.e5b)={vdd}
.ic v(xdut.xh5.m)={vdd-held*0.48} v(xdut.xh5.mb)={vdd} v(xdut.h5)={vdd-held*0.48} v(xdut.h5b)={vdd}
.ic v(xdut.e6)={vdd-held*0.4} v(xdut.e6b)={vdd} v(xdut.e7)={vdd-held*0.4} v(xdut.e7b)={vdd}
.ic v(xdut.e9)={vdd-held*0.4} v(xdut.e9b)={vdd} v(xdut.h6)={vdd-held*0.4} v(xdut.h6b)={vdd}
.ic v(xdut.e10)={vdd-held*0.4} v(xdut.e10b)={vdd} v(xdut.e11)={vdd-held*0.85} v(xdut.e11b)={vdd}
.ic v(xdut.es)={vdd-held*0.85} v(xdut.esb)={vdd} v(xdut.hs)={vdd-held*0.85} v(xdut.hsb)={vdd}
.ic v(xdut.a)={vdd-held*0.5} v(xdut.ab)={vdd} v(xdut.b)={vdd-held*0.5} v(xdut.bb)={vdd}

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
* the reset (part 3). The tank's swings come on the command line as well.
if $?part & $?tank_low_vpp & $?tank_high_vpp
  let runpart = $part
  alterparam tank_low_vpp = $tank_low_vpp
  alterparam tank_high_vpp = $tank_high_vpp
else
  echo "error: give part, tank_low_vpp and tank_high_vpp with -D"
  let runpart = 0
end

* Every measured vector is set to a value its measure cannot give before the measure runs,
* and a run with a failed measure prints an error line and none of its figures.
let failures = 0
let tpowerup = 80e-9

* Power-up run: the output must stay off while the kill releases and the bias comes up.
* Off is outp low, a level 0.4 to 0.8 V under outn with a ripple at the tank's rate, so
* a pulse shows as the differential output rising towards or over zero. The run lasts
* until the clock devices' DC level has settled behind the bias block's start-up, and the
* kill is released within it (at 30 ns at fast and 58 ns at slow).
if runpart = 1
  alterparam powerup=1
  reset
  tran 6.667p $&tpowerup 0 6.667p
  let out_diff = v(outp) - v(outn)
  let powerup_max = -10
  let powerup_low = 10
  meas tran powerup_max max out_diff from=1n to=$&tpowerup
  meas tran powerup_low min out_diff from=1n to=$&tpowerup
  if powerup_max < -5 | powerup_low > 5
    echo "error: no power-up output"
  else
    let powerup_max_mv = powerup_max*1000
    let powerup_low_mv = powerup_low*1000
    echo "powerup_max_mv = $&powerup_max_mv"
    echo "powerup_low_mv = $&powerup_low_mv"
  end
  let trun = -1
  meas tran trun when v(xdut.run)=0.6 rise=1
  if trun < 0
    echo "error: the kill was not released in the power-up run"
  else
    let powerup_release_ns = trun*1e9
    echo "powerup_release_ns = $&powerup_release_ns"
  end
  let vck_late = -1
  let vck_end = -1
  let tlate = tpowerup - 10.1e-9
  let tend = tpowerup - 0.1e-9
  meas tran vck_late find v(xdut.vck) at=$&tlate
  meas tran vck_end find v(xdut.vck) at=$&tend
  if vck_late < 0 | vck_end < 0
    echo "error: no clock level at the end of the power-up run"
  else
    let powerup_settle_mv = (vck_end - vck_late)*1000
    echo "powerup_settle_mv = $&powerup_settle_mv"
  end
end

if runpart > 1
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

  * the bias at the run's start, equal in parts 2 and 3 when they draw the same mismatch,
  * and how far it has moved 1 ns before the first block
  let vbn_start_v = v(vbn)[0]
  echo "vbn_start_v = $&vbn_start_v"
  let vbn_early = -1
  meas tran vbn_early find v(vbn) at=7n
  if vbn_early < 0
    echo "error: no bias at 7 ns"
    let failures = failures + 1
  else
    let vbn_move_mv = (vbn_early - vbn_start_v)*1000
    echo "vbn_move_mv = $&vbn_move_mv"
  end

  * Each block: the gate-closed acknowledge after en falls, and the last output edge before it
  let tb = 10e-9 + 10e-9/12
  let t0 = 8e-9
  let t1 = t0 + 6*tb + 10e-9 + 5e-9/12
  let treset = t1 + 6*tb + 12e-9
  let tskip = 0
  let kfirst = 0
  let klast = 5
  if runpart = 3
    let kfirst = 6
    let klast = 11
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
    let tl = -1
    if tg < 0
      echo "error: block $&k: gate_closed did not rise"
      let failures = failures + 1
    else
      meas tran tl when out_diff=0 cross=last from=$&ts to=$&tg
      if tl < 0
        echo "error: block $&k: no output edge before the acknowledge"
        let failures = failures + 1
      else
        let gate = tg - tfall
        let ack = tg - tl
        if gate > gate_max
          let gate_max = gate
        end
        if ack < ack_min
          let ack_min = ack
        end
        echo "block $&k: gate closed $&gate s after en fell, $&ack s after the last output edge"
      end
    end

    * swing over 0.7 ns from 0.3 ns after the gate opens, blocks 0 and 6 at half rate, 1 and 7 at full
    if k = 0 | k = 1 | k = 6 | k = 7
      let topen = -1
      meas tran topen when out_diff=0 cross=1 from=$&ts
      if topen < 0
        echo "error: block $&k: the gate did not open"
        let failures = failures + 1
      else
        let wfrom = topen + 0.3e-9
        let wto = topen + 1.0e-9
        let whi = -10
        let wlo = 10
        meas tran whi max out_diff from=$&wfrom to=$&wto
        meas tran wlo min out_diff from=$&wfrom to=$&wto
        if whi < -5 | wlo > 5
          echo "error: block $&k: no swing"
          let failures = failures + 1
        else
          let swing = (whi - wlo)*1000
          echo "block $&k swing $&swing mVpp"
          if swing < swing_min*1000
            let swing_min = swing/1000
          end
        end
        if k = 1
          let supply_a = 1
          meas tran supply_a avg i(vsup) from=$&wfrom to=$&wto
          if supply_a > 0
            echo "error: no supply current"
            let failures = failures + 1
          else
            let supply_full_ma = -supply_a*1000
            echo "supply_full_ma = $&supply_full_ma"
          end
        end
      end
    end
    let k = k + 1
  end

  * reset: the bias enable falls with the gate open at half rate
  if runpart = 3
    let tkfrom = treset - tskip - 1e-9
    let tkto = treset - tskip + 1e-9
    let tk = -1
    meas tran tk when out_diff=0 cross=last from=$&tkfrom to=$&tkto
    if tk < 0
      echo "error: no output edge at the reset"
      let failures = failures + 1
    else
      let kill_ns = (tk - treset + tskip)*1e9
      echo "kill_ns = $&kill_ns"
    end
  end

  if failures = 0
    let out_gate_ns = gate_max*1e9
    let ack_margin_ns = ack_min*1e9
    let swing_min_mvpp = swing_min*1000
    echo "out_gate_ns = $&out_gate_ns"
    echo "ack_margin_ns = $&ack_margin_ns"
    echo "swing_min_mvpp = $&swing_min_mvpp"
  end
end
.endc
.end
