* tilesynth oscillator bench: every band at four control voltages, with the bias block
.include spice/bias.spice
.include spice/div2_cml.spice
.include spice/outbuf.spice
.include spice/vco.spice
.param vc=0.35 bb0=0 bb1=0 bb2=0 bb3=0 load=0 cbuf=67f

VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}

* bias block from its own supply, enabled through a kit buffer; vbn carries the
* estimated rest of the chip (pump, dividers, monitor), 5 pF
VBS vbs 0 {vdd}
Xen en_b vbs vbs 0 sg13g2_buf_1
Xbias en_b vbn vbg vbs 0 bias
XWBN vbn 0 cparasitic c=5p
.nodeset v(vbn)=0.42 v(vbg)=0.42 v(xbias.vpn)=0.6 v(xbias.vpc)=0.7

* one tail unit at 0.6 V reads the current that the tails copy
VIBG vsense dsense 0
VSENSE vsense 0 0.6
XSENSE dsense vbg 0 0 sg13_lv_nmos w=2u l=0.5u

* control voltage through the filter's R3 and its part of C3 (the rest is in the tank)
Vctl vcs 0 {vc}
XR3 vcs vctrl 0 rppd w=2u l=38.2u
XC3 vctrl 0 cap_cmim w=11.6u l=11.6u

* band code from kit logic cells, as the logic drives it (about 1 kohm at the tank's rate)
Vb0 d0 0 {bb0*vdd}
Vb1 d1 0 {bb1*vdd}
Vb2 d2 0 {bb2*vdd}
Vb3 d3 0 {bb3*vdd}
XB0 b0 d0 vbs 0 sg13g2_buf_1
XB1 b1 d1 vbs 0 sg13g2_buf_1
XB2 b2 d2 vbs 0 sg13g2_buf_1
XB3 b3 d3 vbs 0 sg13g2_buf_1

* the oscillator has its own supply so that its current is read alone; its tail
* filter is in, bypass open, as in lock
Xdut vctrl b0 b1 b2 b3 vbg 0 outp outn vddo 0 vco

* divide-by-2 with 10 fF of wire a side, its outputs loaded by an estimated 20 fF
* standing in for the first 2/3 cell
XLDP outp 0 cparasitic c=10f
XLDN outn 0 cparasitic c=10f
Xdiv2 outp outn vbn d2_p d2_n vdd 0 div2_cml
XLD2P d2_p 0 cparasitic c=20f
XLD2N d2_n 0 cparasitic c=20f
XLBP outp 0 cparasitic c=10f
XLBN outn 0 cparasitic c=10f

* The output buffer's tank side. With load = 1 it is the buffer itself, running at full
* rate as in lock into the sampler's input and wire, as in pll_core. It loads the tank
* less than a fixed capacitor would as the swing grows (its clock devices' gates), by a
* different amount at each corner, and a run with it costs about six times one without.
* With load = 0 (the curves) it is cbuf a side, fitted to the buffer at the corner: see
* the fit below.
.if (load == 1)
Rout_en vbs out_en 100
Rout_half 0 out_half 100
Xoutbuf outp outn d2_p d2_n d2_p d2_n 0 out_en out_half en_b vbn clk_p clk_n gate_closed vdd 0 outbuf
XLgc gate_closed 0 cparasitic c=5f
XSp clk_p 0 cap_cmim w=5.77u l=5.77u
XSn clk_n 0 cap_cmim w=5.77u l=5.77u
XWp clk_p 0 cparasitic c=20f
XWn clk_n 0 cparasitic c=20f
.include $ROOT/benches/lib/outbuf_on.spice
.include $ROOT/benches/lib/div2_state.spice
.else
XOBP outp 0 cparasitic c={cbuf}
XOBN outn 0 cparasitic c={cbuf}
.endif

* kick the tank so that the run is short
.ic v(outp)={vdd+0.1} v(outn)={vdd-0.1}

* Plain trap stops on a too-small step at vctrl, where C3 meets the varactor channels,
* at 0.35 V in some bands at fast. A tighter charge tolerance avoids it and moves the
* tt figures by under 0.01%. With the tails behind their filter, 1e-18 still stopped in
* band 8 at fast, and 1e-20 runs it but stops in band 3 at 0.65 V there. A run that
* stops short is therefore run once more with a 2 ps step, which got through there.
.options method=trap chgtol=1e-20
.control
set num_threads=1
let vpoints = vector(4)
let vpoints[0] = 0.35
let vpoints[1] = 0.5
let vpoints[2] = 0.65
let vpoints[3] = 0.8
let freq = vector(64)
let flo = vector(16)
let fhi = vector(16)
let amp = vector(16)
let failures = 0
let ibg_ua = 0
let idd_ma = 0

* largest device voltages over the settled cycles: core, tails, varactors, bank switches
* and the bank's bias devices (pull-ups to vm, pull-downs), gate-source, gate-drain and
* drain-source
let stress = vector(16)*0

* Benches blocks and drift run the bands in lanes, band_first to band_last set on the
* command line (ngspice -D); a lane prints the curves alone, at four points of the pump
* window. Run alone, the deck prints the rows, which need each band's ends alone (the
* two outer points) and the local gain at 6 GHz. With fit_band set it runs that band's
* fit of the stand-in alone.
if $?band_first
  let kfirst = $band_first
  let klast = $band_last
  let summary = 0
  set ipoints = ( 0 1 2 3 )
else
  let kfirst = 0
  let klast = 15
  let summary = 1
  set ipoints = ( 0 3 )
end
if $?fit_band
  set fitbands = ( $fit_band )
  let kfirst = 1
  let klast = 0
  let summary = 0
else
  set fitbands = ( 3 7 12 )
end

* Stand-in fit. At bands 3, 7 and 12, in the middle of the pump window, the oscillator
* runs once on the buffer itself (load = 1) and twice on the stand-in (67 and 50 fF a
* side), each read as the curves are; cbuf is put where a straight line in C through the
* stand-in's two frequencies meets the buffer's. A band between two fit bands takes
* cbuf on a straight line in its code, a band outside them the nearer fit band's. Bench
* standin runs each fit alone (-D fit_band=K) for make osc-standin, which keeps them in
* benches/lib/standin.txt; benches osc, blocks and drift give the deck that table's row
* (-D cfit3, cfit7 and cfit12, in fF). Run alone without them, the deck fits all three first.
let cfit = vector(16)*0
let fitc = vector(3)
let fitc[1] = 67
let fitc[2] = 50
let fitf = vector(3)
if $?cfit3
  let cfit[3] = $cfit3
  let cfit[7] = $cfit7
  let cfit[12] = $cfit12
else
  foreach kf $fitbands
    let kv = $kf
    let bit0 = kv - 2*floor(kv/2)
    let bit1 = floor(kv/2) - 2*floor(kv/4)
    let bit2 = floor(kv/4) - 2*floor(kv/8)
    let bit3 = floor(kv/8)
    alterparam bb0 = $&bit0
    alterparam bb1 = $&bit1
    alterparam bb2 = $&bit2
    alterparam bb3 = $&bit3
    alterparam vc = 0.575
    foreach run 0 1 2
      if $run = 0
        alterparam load = 1
      else
        let cnow = fitc[$run]*1e-15
        alterparam load = 0
        alterparam cbuf = $&cnow
      end
      reset
      tran 3p 5n 0 3p
      if vecmax(time) < 4.99e-9
        reset
        tran 3p 5n 0 2p
        echo "note: fit of band $kf, run $run retried at a 2 ps step"
      end
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(outp)=v(outn) rise=1 td=2.5n
      meas tran t2 when v(outp)=v(outn) rise=13 td=2.5n
      if t1 < 0 or t2 < 0
        let failures = failures + 1
        let t1 = 0
        let t2 = 1
      end
      let fr = 12/(t2 - t1)/1e9
      set fval = "$&fr"
      destroy
      let fitf[$run] = $fval
    end
    let cf = fitc[1] + (fitf[0] - fitf[1])*(fitc[2] - fitc[1])/(fitf[2] - fitf[1])
    let cfit[$kf] = cf
    let f0 = fitf[0]
    let f1 = fitf[1]
    let f2 = fitf[2]
    echo ffit{$kf}_buffer_ghz = $&f0
    echo ffit{$kf}_67f_ghz = $&f1
    echo ffit{$kf}_50f_ghz = $&f2
    echo cfit{$kf}_ff = $&cf
  end
end
alterparam load = 0

* the stand-in of each band, in F
let cband = vector(16)*0
let kb = 0
while kb < 16
  if kb <= 3
    let cb = cfit[3]
  else
    if kb <= 7
      let cb = cfit[3] + (cfit[7] - cfit[3])*(kb - 3)/4
    else
      if kb <= 12
        let cb = cfit[7] + (cfit[12] - cfit[7])*(kb - 7)/5
      else
        let cb = cfit[12]
      end
    end
  end
  let cband[kb] = cb*1e-15
  let kb = kb + 1
end

* every band at the points of the pump window
* Frequency is taken over 12 cycles after 2.5 ns, once the start-up has died down. As the
* core's gate bias settles it still falls, by 0.4 to 3.8 MHz up to 10 ns (bands 0 and 7 at tt,
* band 12 at fast, band 3 at slow), on the buffer and on the stand-in alike, so the fit,
* read in the same window, takes none of it into cbuf.
let kband = kfirst
while kband <= klast
  set k = "$&kband"
  let kv = $k
  let bit0 = kv - 2*floor(kv/2)
  let bit1 = floor(kv/2) - 2*floor(kv/4)
  let bit2 = floor(kv/4) - 2*floor(kv/8)
  let bit3 = floor(kv/8)
  alterparam bb0 = $&bit0
  alterparam bb1 = $&bit1
  alterparam bb2 = $&bit2
  alterparam bb3 = $&bit3
  let cnow = cband[kv]
  alterparam cbuf = $&cnow
  let cff = cnow*1e15
  echo cbuf{$k}_ff = $&cff
  foreach i $ipoints
    let vnow = vpoints[$i]
    alterparam vc = $&vnow
    reset
    tran 3p 5n 0 3p
    if vecmax(time) < 4.99e-9
      reset
      tran 3p 5n 0 2p
      echo "note: band $k at point $i retried at a 2 ps step"
    end
    let t1 = -1
    let t2 = -1
    let pp = -1
    let ib = -1
    let io = 1
    meas tran t1 when v(outp)=v(outn) rise=1 td=2.5n
    meas tran t2 when v(outp)=v(outn) rise=13 td=2.5n
    meas tran pp pp v(outp) from=4n to=5n
    meas tran ib avg i(vibg) from=4n to=5n
    meas tran io avg i(vddo) from=4n to=5n
    let settled = time gt 3e-9
    let vq = vector(16)*0
    let vq[0] = vecmax(abs(v(xdut.vg) - v(xdut.sp))*settled)
    let vq[1] = vecmax(abs(v(xdut.vg) - v(outp))*settled)
    let vq[2] = vecmax(abs(v(outp) - v(xdut.sp))*settled)
    let vq[3] = vecmax(abs(v(xdut.vtail))*settled)
    let vq[4] = vecmax(abs(v(xdut.vtail) - v(xdut.sp))*settled)
    let vq[5] = vecmax(abs(v(xdut.sp))*settled)
    let vq[6] = vecmax(abs(v(outp) - v(vctrl))*settled)
    foreach side 1 2
      if $side = 2
        let vq[0] = vecmax(abs(v(xdut.vg) - v(xdut.sn))*settled)
        let vq[1] = vecmax(abs(v(xdut.vg) - v(outn))*settled)
        let vq[2] = vecmax(abs(v(outn) - v(xdut.sn))*settled)
        let vq[4] = vecmax(abs(v(xdut.vtail) - v(xdut.sn))*settled)
        let vq[5] = vecmax(abs(v(xdut.sn))*settled)
        let vq[6] = vecmax(abs(v(outn) - v(vctrl))*settled)
      end
      foreach q 0 1 2 3 4 5 6
        if vq[$q] > stress[$q]
          let stress[$q] = vq[$q]
        end
      end
    end
    foreach bit 0 1 2 3
      let vq[7] = vecmax(abs(v(b$bit) - v(xdut.xtank.y$bit))*settled)
      let vq[8] = vecmax(abs(v(b$bit) - v(xdut.xtank.x$bit))*settled)
      let vq[9] = vecmax(abs(v(xdut.xtank.x$bit) - v(xdut.xtank.y$bit))*settled)
      let vq[10] = vecmax(abs(v(b$bit))*settled)
      let vq[11] = vecmax(abs(v(b$bit) - v(xdut.xtank.vm))*settled)
      let vq[12] = vecmax(abs(v(xdut.xtank.x$bit))*settled)
      let vq[13] = vecmax(abs(v(xdut.xtank.y$bit))*settled)
      let vq[14] = vecmax(abs(v(xdut.xtank.x$bit) - v(xdut.xtank.vm))*settled)
      let vq[15] = vecmax(abs(v(xdut.xtank.y$bit) - v(xdut.xtank.vm))*settled)
      foreach q 7 8 9 10 11 12 13 14 15
        if vq[$q] > stress[$q]
          let stress[$q] = vq[$q]
        end
      end
    end
    if t1 < 0 or t2 < 0
      let failures = failures + 1
      let t1 = 0
      let t2 = 1
    end
    let fr = 12/(t2 - t1)/1e9
    set fval = "$&fr"
    set ppval = "$&pp"
    set ibval = "$&ib"
    set ioval = "$&io"
    destroy
    let freq[4*$k + $i] = $fval
    if $i = 0
      let amp[$k] = $ppval
    end
    if $k = 8 and $i = 0
      let ibg_ua = $ibval * 1e6
      let idd_ma = -$ioval * 1e3
    end
  end
  let flo[$k] = freq[4*$k]
  let fhi[$k] = freq[4*$k + 3]
  foreach i $ipoints
    let fi = freq[4*$k + $i]
    echo f{$k}_v{$i}_ghz = $&fi
  end
  let fl = flo[$k]
  let fh = fhi[$k]
  let kk = (fh - fl)/0.45*1000
  let a = amp[$k]
  echo f{$k}_lo_ghz = $&fl
  echo f{$k}_hi_ghz = $&fh
  echo kvco{$k}_mhz_v = $&kk
  echo swing{$k}_v = $&a
  let kband = kband + 1
end
foreach i 0 1 2 3
  let vi = vpoints[$i]
  echo osc_vctrl_v_{$i} = $&vi
end
if summary = 0
  echo osc_failures = $&failures
else

* Local gain around 6 GHz in the bands that reach it. The 6 GHz point is placed
* linearly between the band's ends, and the gain taken over 0.1 V around it.
let k6min = 1e6
let k6max = 0
let n6 = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let fl = flo[$k]
  let fh = fhi[$k]
  if fl <= 6 and fh >= 6
    let kv = $k
    let bit0 = kv - 2*floor(kv/2)
    let bit1 = floor(kv/2) - 2*floor(kv/4)
    let bit2 = floor(kv/4) - 2*floor(kv/8)
    let bit3 = floor(kv/8)
    alterparam bb0 = $&bit0
    alterparam bb1 = $&bit1
    alterparam bb2 = $&bit2
    alterparam bb3 = $&bit3
    let cnow = cband[kv]
    alterparam cbuf = $&cnow
    let v6 = vpoints[0] + (6 - fl)/(fh - fl)*(vpoints[3] - vpoints[0])
    let va = v6 - 0.05
    let vb = v6 + 0.05
    if va < 0.35
      let va = 0.35
    end
    if vb > 0.8
      let vb = 0.8
    end
    let fa = 0
    let fb = 0
    foreach side 1 2
      if $side = 1
        set vval = "$&va"
      else
        set vval = "$&vb"
      end
      alterparam vc = $vval
      reset
      tran 3p 5n 0 3p
      if vecmax(time) < 4.99e-9
        reset
        tran 3p 5n 0 2p
        echo "note: gain run retried at a 2 ps step"
      end
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(outp)=v(outn) rise=1 td=2.5n
      meas tran t2 when v(outp)=v(outn) rise=13 td=2.5n
      if t1 < 0 or t2 < 0
        let failures = failures + 1
        let t1 = 0
        let t2 = 1
      end
      let fr = 12/(t2 - t1)/1e9
      set fval = "$&fr"
      destroy
      if $side = 1
        let fa = $fval
      else
        let fb = $fval
      end
    end
    let k6 = (fb - fa)/(vb - va)*1000
    echo kvco{$k}_6g_mhz_v = $&k6
    echo vctrl{$k}_6g_v = $&v6
    if k6 < k6min
      let k6min = k6
    end
    if k6 > k6max
      let k6max = k6
    end
    let n6 = n6 + 1
  end
end

* coverage and overlap
let flow = vecmin(flo)
let fhigh = vecmax(fhi)
let ovl = 1e6
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kv = $k - 1
  let fl = flo[kv]
  let fh = fhi[$k]
  let ov = (fh - fl)*1000
  if ov < ovl
    let ovl = ov
  end
end
if n6 < 1
  let k6min = 0
  let k6max = 0
end

* a run that found no oscillation fails every row
if failures > 0
  let flow = 99
  let fhigh = 0
  let ovl = -999
end
echo osc_failures = $&failures
echo f_low_ghz = $&flow
echo f_high_ghz = $&fhigh
echo overlap_mhz = $&ovl
echo kvco6_min_mhz_v = $&k6min
echo kvco6_max_mhz_v = $&k6max
echo tail_unit_ua = $&ibg_ua
echo vco_idd_ma = $&idd_ma

* Pull-ups (source at vm) and pull-downs (source at VSS) make the bank's bias devices
let sw = stress
let vals = vector(13)*0
foreach q 0 1 2 3 4 5 6 7 8 9
  let vals[$q] = sw[$q]
end
let vals[10] = sw[10]
if sw[11] > vals[10]
  let vals[10] = sw[11]
end
let vals[11] = sw[7]
if sw[8] > vals[11]
  let vals[11] = sw[8]
end
let vals[12] = sw[12]
foreach q 13 14 15
  if sw[$q] > vals[12]
    let vals[12] = sw[$q]
  end
end
let q = 0
foreach name core_vgs core_vgd core_vds tail_vgs tail_vgd tail_vds varactor_vgate switch_vgs switch_vgd switch_vds bankbias_vgs bankbias_vgd bankbias_vds
  let vq = vals[q]
  echo {$name}_max_v = $&vq
  let q = q + 1
end
let gate_max = 0
foreach q 0 1 3 4 6 7 8 10 11
  if vals[$q] > gate_max
    let gate_max = vals[$q]
  end
end
let drain_max = 0
foreach q 2 5 9 12
  if vals[$q] > drain_max
    let drain_max = vals[$q]
  end
end
if failures > 0
  let gate_max = 99
  let drain_max = 99
end
echo device_gate_max_v = $&gate_max
echo device_drain_max_v = $&drain_max
end
.endc

.end
