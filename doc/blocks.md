# Block interfaces

Every analog block is one `.subckt` in `spice/NAME.spice`, written by hand on the kit's devices (`sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `cap_cmim`, kit standard cells) with the reason for each size beside the device. A parent block `.include`s the files of the blocks it instantiates, so that any one file can be simulated on its own. Nets that leave a block carry an estimated wire load as the kit's `cparasitic` until the block is drawn. Supplies are `VDD` (1.2 V, 5% either way) and `VSS`. Digital controls are CMOS levels.

## Ports

| Block | Ports, in order | Notes |
|---|---|---|
| `bias` | `en vbn vbg VDD VSS` | `vbn` is the rppd-referred gate bias and `vbg` the constant-gm one. Each is the gate of a reference `sg13_lv_nmos` w=2u l=0.5u carrying 20 µA at typical, so a consumer with `m=k` of that device sinks k × 20 µA. Both are pulled to `VSS` while `en` is low |
| `refbuf` | `ref_in ref VDD VSS` | CMOS buffer for the reference, driven through a real source impedance |
| `pfd` | `ref div clr guard up upb dn dnb lock_hit VDD VSS` | tri-state PFD on kit flip-flops, reset delay, the 1 ns pulse guard while `guard` is high, and `lock_hit` from two lock samplers (see "Lock samplers") |
| `cp` | `up upb dn dnb hiz t0 t1 t2 t3 vbn out VDD VSS` | current-steering pump, 4 fixed units and a trim of half units, about 75 to 217 µA at tt, with a replica buffer holding the dump node at `out` |
| `lpf` | `cp vctrl park VDD VSS` | R1, C1 and C2 on the pump node `cp`, R3 to `vctrl`, C3 at `vctrl`, and the park switch to VDD/2, whose stacked devices hold their middle nodes at the far rail while open |
| `vmon` | `vctrl vbn vlo vhi VDD VSS` | `vlo` is high while Vctrl is under 0.40 VDD, `vhi` while it is over 0.60 VDD |
| `coil` | `a b ct VSS` | center-tapped pi model, 0.922 nH, Q = 10 at 6 GHz; the only file with ideal L, R and C |
| `tank` | `p n sp sn vctrl b0 b1 b2 b3 VDD VSS` | bank and varactors across `p`-`n`, the Cc/Ce divider to the sources `sp`, `sn`, 150 fF of the filter's C3 on `vctrl`; off bank cells are held at half the supply. Drawn (`layout/tank.py`), and simulated from its extracted netlist |
| `tailbias` | `vbg vtail park VDD VSS` | low-pass from `vbg` to the oscillator's tail gates `vtail`, bypassed while `park` is high |
| `vco` | `vctrl b0 b1 b2 b3 vbg park outp outn VDD VSS` | Colpitts core, tails behind `tailbias`, `tank` and `coil`; `outp`, `outn` are the tank nodes, `park` closes the tail filter's bypass |
| `div2_cml` | `inp inn vbn outp outn VDD VSS` | CML divide-by-2 at 6 GHz, 16 µm latch pairs and 12 µm data pairs, so that each latch holds near a slow clock crossing. It divides down to 0.2 V a side of tank swing at every corner and crossing (0.15 V at slow) |
| `div23_cml` | `inp inn p modinp modinn vbn outp outn modoutp modoutn VDD VSS` | CML 2/3 cell, used twice |
| `cml2cmos` | `inp inn vbn out VDD VSS` | CML to CMOS converter |
| `div23_cmos` | `clk p modin out modoutp modoutn VDD VSS` | static-CMOS 2/3 cell, last in the chain; `out` is the divider clock |
| `outbuf` | `inp inn d2p d2n d4p d4n d8 en half bias_en vbn outp outn gate_closed VDD VSS` | CML output buffer, its own divide-by-2, glitch-free select and gate. `en` and `half` are resolved in kit flip-flops on `d8` (the CMOS copy of the second 2/3 cell's output) and retimed on `d4p`/`d4n` (first 2/3 cell) and `d2p`/`d2n` (divide-by-2) up to the tank clock. `bias_en` low kills the ring at once; `gate_closed` is high once the gate is closed |
| `pll_core` | `ref_in ref_clk div_clk lock_hit vlo vhi en b0 b1 b2 b3 t0 t1 t2 t3 park hiz pfd_clr guard out_en out_half clk_p clk_n gate_closed VDD VSS` | the analog top, which only instantiates the blocks above |

Band code 0 is the highest frequency, so a bank bit at 1 switches its capacitor in.

## Lock samplers

`lock_hit` tells the logic that the phase error of a cycle was larger than a threshold of 50 to 300 ps. Two kit flip-flops sample `any_g`, which is high while either of the detector's pulses is still on, and `lock_hit` is the OR of the two. The reference-side sampler is clocked from the Q_N of the reference flip-flop, the divider-side one from the Q_N of the divider flip-flop. Each clock passes an inverter that stands in for the flip-flop's own Q stage, then a copy of the gates that end the pulse (the C-element's two NAND2, the three reset-delay inverters with their 5 fF, and copies of `XLA` and `XLI1`), then five margin inverters, the first four loaded with 8 fF. At zero error the sampling edge therefore comes a fixed five stages after the pulse ends, made of the same gate types, and the threshold follows process and temperature together with the pulse. The samplers are held clear with the detector.

Bench `pfd` gives thresholds from 69.9 ps (divider leading, fast) to 210 ps (reference leading, slow and slow process at -40 C) over the three corners, the four crossings and both crossings at 1.26 V, and no hit at zero error (Loop runs, "Lock samplers back in"). An earlier build clocked the samplers through two `sg13g2_dlygate4sd3_1` and two inverters from the input buffers. Those cells slowed less than the detector's own gates towards slow process and -40 C, where the thresholds fell to 10 and 0 ps (Design failures, "Lock samplers at slow and cold"). `lock_hit` changed 0.46 to 1.58 ns after a reference edge at the detector in those runs, about 1.8 ns at worst by a derivation from them, and up to 1.93 ns when the error sat at a threshold. The flow's constraint on it (0.2 to 2.0 ns) covers that.

## Oscillator tail filter

The tails copy `vbg` 225 times a side from the bias block's four-unit diode, so they copy the bias block's noise onto the tank 56 times over. Before the filter that noise was 1.11 ps of the 1.13 ps jitter estimate at tt. `tailbias` therefore puts a 330 kΩ rppd in series with the tails' gate and 9.5 pF of cap_cmim from the gate to `VSS`. With the tails' own 4 pF of gate the corner is 36 kHz at tt (30 kHz at slow, 42 kHz at fast), so the bias block's noise is 37 to 46 dB down over the loop's bandwidth of 3 to 6 MHz.

Through the resistor the filter would take about 20 µs to charge after `en`, and the band count must see the final tail current. An NMOS switch across the resistor is closed while `park` is high, which the logic holds from reset through the bias wait and the whole band search. The bias block then charges the capacitor directly through its diode, and the tail current is within 1% of its final value 92 to 199 ns after `en`, well before the first count starts at `en` + 400 ns. When the loop is released `park` falls, and the filter takes over from the voltage the bias block has set.

The capacitor is small for a filter of this kind because the bias block charges it: the time constant is C over the diode's transconductance, and with 20 pF the tails were still 1% short 451 ns after `en` at slow, with the bias start-up figure at 418 ns against the row's 300 ns (Design failures, "Oscillator tail filter"). A half-size dummy on the gate side takes back most of the switch's channel charge at opening. What is left is a step of 0.01 to 0.06% in the tail current. A larger step comes later. The tails' gate leakage (0.3 to 1.5 nA at the three corners, about 4 nA with fast transistors at 125 C) flows through the resistor once the bypass is open, so over a few RC (4.5 µs) the gate settles 0.1 to 0.5 mV under `vbg` and the tail current 0.1 to 0.4% lower than during the count (0.6% at that crossing). The loop follows this as a slow frequency step of about 1 MHz or less. The leakage is the reason the resistor is 330 kΩ rather than 500 kΩ.

| Figure (bench `bias`, schematic) | tt | slow | fast |
|---|---|---|---|
| bias start-up, `en` to both outputs within 1% (`startup_ns`) | 131.7 ns | 192.3 ns | 95.2 ns |
| `en` to the tail current's last 1% crossing (`tail_settle_ns`) | 131.2 ns | 198.5 ns | 92.2 ns |
| tail current's error at `en` + 400 ns (`tail_error_400ns_pct`) | +0.22% | +0.08% | +0.41% |
| step as the bypass opens (`tail_release_step_pct`, `tail_gate_step_mv`) | -0.020%, -0.020 mV | -0.010%, -0.013 mV | -0.055%, -0.047 mV |
| settled change from parked to open (`tail_dc_step_pct`) | -0.22% | -0.09% | -0.43% |
| total tail current, bypass open (`tail_ma`) | 8.38 mA | 7.37 mA | 9.59 mA |

Bench `bias` holds the filter with its 450 tail units alone, `park` high from the start and falling 1.1 µs after `en`. The error at `en` + 400 ns is the leakage step above, and the settling itself is complete by then. In every oscillator deck outside `pll_core` the bypass is open, as in lock, and the noise decks hold the tails' gate rather than `vbg`, so that the difference of their two passes is the bias block and the filter's resistor together, seen through the filter. With the filter the loop model's jitter estimate at tt is 0.26 ps, of which the bias block gives 0.14 ps, against 1.13 and 1.11 ps before (model, estimate, bench `blocks` on the tree of 894fc96, Loop runs, "Sign-off rows on the tail filter"; the bias part is an upper bound, described in Loop model, "Oscillator").

## Output buffer

The buffer's 6 GHz core is a two-latch pattern ring clocked by the tank through AC coupling. Latch `a` shows during the clock-high half cycles and latch `b` during the clock-low ones, with a = en AND NOT b and b = a AND half, and an output mux steers 1 mA into 350 Ω a side from whichever latch is showing. Latch `b` steers its track current through a select pair, into its data pair while `half` is high and straight onto its output while it is low, so at full rate `b` is held low without fighting a high data input. Every output pulse is therefore made of whole half cycles, provided the ring's two kill inputs (`en` to `a`, `half` to `b`) only ever change at a fixed phase of the tank.

The register bits reach the ring through the divider chain, one cell at a time, so that no latch ever samples an edge that is asynchronous to its own clock:

| Stage | Clock | Elements | Launches its data |
|---|---|---|---|
| resolve | `d8`, CMOS copy of the second 2/3 cell's output, 1.33 or 2.33 ns periods | kit flip-flops, three for `en`, two for `half` | about 0.2 to 0.5 ns after a rising `d8` edge |
| first CML step | `d4p`/`d4n`, first 2/3 cell, 0.67 or 1.0 ns periods | CML flip-flop on the rising edge | about 80 ps after a rising `d4` edge |
| second CML step | `d2p`/`d2n`, divide-by-2, 333 ps | CML flip-flop on the rising edge | about 100 ps after a falling tank crossing |
| tank | tank through 150 fF | `en`: five latches and a kill driver, `half`: two latches in one clock-low half and a kill driver | on a tank clock phase |

We chose each capture edge from the divider chain's own edges at tt, slow and fast (hand runs of the chain with the bias block, recorded in Loop runs). A CMOS `d8` edge follows the `d4` edge that made it by 185 ps (fast) to 239 ps (slow), and the next rising `d4` edge comes 667 ps after that `d4` edge. With an estimated 100 to 280 ps from `d8` to the flip-flop's output, which was not measured on its own, the first CML step keeps about 150 ps of setup at slow and 290 ps of hold at fast. The CML delays of the chain move under 10 ps between corners, so the later steps keep their margins everywhere. The divide-by-2 data crosses zero 150 to 165 ps after a falling tank crossing, and its flip-flops take 200 to 300 ps to swing, so the first tank latches open in the clock-low half after it rather than in the half in which it arrives, which would close them on a half-way level.

`en` has one resolving flip-flop more than `half`, and `half` reaches the ring two and a half cycles ahead of `en`. A write of both is then seen by the ring with `half` first, even when the two bits are resolved on different `d8` edges, so the gate never opens at the old rate.

The path only moves while the dividers run, so the ring also has a static kill on latch `a`. It is set at once while `bias_en` (the bias enable) is low, which also resets the flip-flops to "off". It is released on the third `d8` edge after the `en` path's drive latch shows "off" (`es` low), which is only once the tank-clocked core has woken behind the bias, and it then holds itself until `bias_en` falls. The kill acts on the track side of `a` only, so a half cycle already on show always completes, and a half-rate pair already started still ends with its `b`.

`gate_closed` goes to the logic. It falls with the last `en` flip-flop, before the gate can open, and rises one `d8` edge after that flip-flop falls, which is later than "off" takes to reach the ring. It is high while the kill is set. The logic changes band, trim and `en` only while it is high.

| Figure at tt, schematic, bench `buffer` (`signoff sim`, nominal) | Value |
|---|---|
| last output edge to `gate_closed` high (`ack_margin_ns`), least | 0.50 ns |
| `bias_en` falling with the gate open to the last output edge (`kill_ns`) | 0.54 ns |
| largest differential output, `outp` over `outn`, over 80 ns of power-up (`powerup_max_mv`) | 0.046 mV |
| least differential output swing, full and half rate, tank at the least and greatest swing of the bands that can lock, 0.749 and 1.253 Vpp a side (`swing_min_mvpp`) | 784 mVpp |
| shortest output pulse as a share of the selected period (`min_pulse_pct`) | 47.8% |

The off state is not zero differential. With `a` and `b` low the mux pulls `outp` low in both half cycles, so off is `outp` 0.4 to 0.8 V under `outn`, and a pulse of either kind shows in `powerup_max_mv` as a rise towards or over zero.

The ring's latches have 750 Ω loads and the output stage 350 Ω loads, 8 µm steering and 14 µm clock devices, so that the ring still regenerates with slow transistors at 125 C and low R, where the output swings 524 mVpp. At slow the least swing is 519 mVpp and the shortest pulse 44.9%, and at fast 1,075 mVpp and 49.0%. At slow process and -40 C, where the kill driver's input once settled too late and left a runt as the gate closed at full rate, the shortest pulse is 44.75% (`signoff sim` at each corner and crossing, schematic, Loop runs, "Output buffer at the tank swings of bench `osc`", and Design failures under the same title). The buffer draws 7.8 mA at tt at full rate.
