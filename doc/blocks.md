# Block interfaces

Every analog block is one `.subckt` in `spice/NAME.spice`, written by hand on the kit's devices (`sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `cap_cmim`, kit standard cells) with the reason for each size beside the device. A parent block `.include`s the files of the blocks it instantiates, so that any one file can be simulated on its own. Nets that leave a block carry an estimated wire load as the kit's `cparasitic` until the block is drawn. Supplies are `VDD` (1.2 V, 5% either way) and `VSS`. Digital controls are CMOS levels.

## Ports

| Block | Ports, in order | Notes |
|---|---|---|
| `bias` | `en vbn vbg VDD VSS` | `vbn` is the rppd-referred gate bias and `vbg` the constant-gm one. Each is the gate of a reference `sg13_lv_nmos` w=2u l=0.5u carrying 20 µA at typical, so a consumer with `m=k` of that device sinks k × 20 µA. Both are pulled to `VSS` while `en` is low |
| `refbuf` | `ref_in ref VDD VSS` | CMOS buffer for the reference, driven through a real source impedance |
| `pfd` | `ref div clr guard up upb dn dnb lock_hit VDD VSS` | tri-state PFD on kit flip-flops, reset delay, the 1 ns pulse guard while `guard` is high, and `lock_hit` |
| `cp` | `up upb dn dnb hiz t0 t1 t2 t3 vbn out VDD VSS` | current-steering pump, (10 + trim) × 20 µA, with a replica buffer holding the dump node at `out` |
| `lpf` | `cp vctrl park VDD VSS` | R1, C1 and C2 on the pump node `cp`, R3 to `vctrl`, C3 at `vctrl`, and the park switch to VDD/2, whose stacked devices hold their middle nodes at the far rail while open |
| `vmon` | `vctrl vbn vlo vhi VDD VSS` | `vlo` is high while Vctrl is under 0.40 VDD, `vhi` while it is over 0.60 VDD |
| `coil` | `a b ct VSS` | center-tapped pi model, 0.922 nH, Q = 10 at 6 GHz; the only file with ideal L, R and C |
| `tank` | `p n sp sn vctrl b0 b1 b2 b3 VDD VSS` | bank and varactors across `p`-`n`, the Cc/Ce divider to the sources `sp`, `sn`, 150 fF of the filter's C3 on `vctrl`; off bank cells are held at half the supply. Drawn (`layout/tank.py`), and simulated from its extracted netlist |
| `vco` | `vctrl b0 b1 b2 b3 vbg outp outn VDD VSS` | Colpitts core, tail, `tank` and `coil`; `outp`, `outn` are the tank nodes |
| `div2_cml` | `inp inn vbn outp outn VDD VSS` | CML divide-by-2 at 6 GHz |
| `div23_cml` | `inp inn p modinp modinn vbn outp outn modoutp modoutn VDD VSS` | CML 2/3 cell, used twice |
| `cml2cmos` | `inp inn vbn out VDD VSS` | CML to CMOS converter |
| `div23_cmos` | `clk p modin out modoutp modoutn VDD VSS` | static-CMOS 2/3 cell, last in the chain; `out` is the divider clock |
| `outbuf` | `inp inn d2p d2n d4p d4n d8 en half bias_en vbn outp outn gate_closed VDD VSS` | CML output buffer, its own divide-by-2, glitch-free select and gate. `en` and `half` are resolved in kit flip-flops on `d8` (the CMOS copy of the second 2/3 cell's output) and retimed on `d4p`/`d4n` (first 2/3 cell) and `d2p`/`d2n` (divide-by-2) up to the tank clock. `bias_en` low kills the ring at once; `gate_closed` is high once the gate is closed |
| `pll_core` | `ref_in ref_clk div_clk lock_hit vlo vhi en b0 b1 b2 b3 t0 t1 t2 t3 park hiz pfd_clr guard out_en out_half clk_p clk_n gate_closed VDD VSS` | the analog top, which only instantiates the blocks above |

Band code 0 is the highest frequency, so a bank bit at 1 switches its capacitor in.

## Output buffer

The buffer's 6 GHz core is a two-latch pattern ring clocked by the tank through AC coupling. Latch `a` shows during the clock-high half cycles and latch `b` during the clock-low ones, with a = en AND NOT b and b = a AND half, and an output mux steers 1 mA into 300 Ω a side from whichever latch is showing. Every output pulse is therefore made of whole half cycles, provided the ring's two kill inputs (`en` to `a`, `half` to `b`) only ever change at a fixed phase of the tank.

The register bits reach the ring through the divider chain, one cell at a time, so that no latch ever samples an edge that is asynchronous to its own clock:

| Stage | Clock | Elements | Launches its data |
|---|---|---|---|
| resolve | `d8`, CMOS copy of the second 2/3 cell's output, 1.33 or 2.33 ns periods | kit flip-flops, three for `en`, two for `half` | about 0.2 to 0.5 ns after a rising `d8` edge |
| first CML step | `d4p`/`d4n`, first 2/3 cell, 0.67 or 1.0 ns periods | CML flip-flop on the rising edge | about 80 ps after a rising `d4` edge |
| second CML step | `d2p`/`d2n`, divide-by-2, 333 ps | CML flip-flop on the rising edge | about 100 ps after a falling tank crossing |
| tank | tank through 150 fF | `en`: three latches and a kill driver, `half`: two latches in one clock-low half and a kill driver | on a tank clock phase |

We chose each capture edge from the divider chain's own edges at tt, slow and fast (hand runs of the chain with the bias block, recorded in `doc/runs.md`). A CMOS `d8` edge follows the `d4` edge that made it by 185 ps (fast) to 239 ps (slow), and the next rising `d4` edge comes 667 ps after that `d4` edge. With an estimated 100 to 280 ps from `d8` to the flip-flop's output, which was not measured on its own, the first CML step keeps about 150 ps of setup at slow and 290 ps of hold at fast. The CML delays of the chain move under 10 ps between corners, so the later steps keep their margins everywhere. The divide-by-2 data crosses zero 150 to 165 ps after a falling tank crossing, and its flip-flops take 200 to 300 ps to swing, so the first tank latches open in the clock-low half after it rather than in the half in which it arrives, which would close them on a half-way level.

`en` has one resolving flip-flop more than `half`, and `half` reaches the ring a cycle and a half ahead of `en`. A write of both is then seen by the ring with `half` first, even when the two bits are resolved on different `d8` edges, so the gate never opens at the old rate.

The path only moves while the dividers run, so the ring also has a static kill on latch `a`. It is set at once while `bias_en` (the bias enable) is low, which also resets the flip-flops to "off", and it is released on the third `d8` edge after `bias_en` rises, once "off" has crossed every stage. The kill acts on the track side of `a` only, so a half cycle already on show always completes, and a half-rate pair already started still ends with its `b`.

`gate_closed` goes to the logic. It falls with the last `en` flip-flop, before the gate can open, and rises one `d8` edge after that flip-flop falls, which is later than "off" takes to reach the ring. It is high while the kill is set. The logic changes band, trim and `en` only while it is high.

| Figure at tt, schematic, bench `buffer` (`signoff sim`, nominal) | Value |
|---|---|
| last output edge to `gate_closed` high (`ack_margin_ns`), least | 0.66 ns |
| `bias_en` falling with the gate open to the last output edge (`kill_ns`) | 0.37 ns |
| largest differential output while the kill holds at power-up (`powerup_max_mv`) | 0.88 mV |
| least differential output swing, full and half rate, tank at 0.3 and 0.8 V a side (`swing_min_mvpp`) | 614 mVpp |
| shortest output pulse as a share of the selected period (`min_pulse_pct`) | 42.5% |

The ring's latches have 620 Ω loads and the output stage 8 µm steering and 14 µm clock devices, so that at slow, with the tank at 0.3 V a side, the ring still regenerates at 125 C and the output swings 410 mVpp at full rate, the least of any corner (42.6% shortest pulse). At fast the shortest pulse is 42.4% and the swing 755 mVpp (`signoff sim` at each corner, schematic). The buffer draws 7.3 mA at tt at full rate.
