# Block interfaces

Every analog block is one `.subckt` in `spice/NAME.spice`, written by hand on the kit's devices (`sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `cap_cmim`, kit standard cells) with the reason for each size beside the device. A parent block `.include`s the files of the blocks it instantiates, so that any one file can be simulated on its own. Nets that leave a block carry an estimated wire load as the kit's `cparasitic` until the block is drawn. Supplies are `VDD` (1.2 V, 5% either way) and `VSS`. Digital controls are CMOS levels.

## Ports

| Block | Ports, in order | Notes |
|---|---|---|
| `bias` | `en vbn vbg VDD VSS` | `vbn` is the rppd-referred gate bias and `vbg` the constant-gm one. Each is the gate of a reference `sg13_lv_nmos` w=2u l=0.5u carrying 20 µA at typical, so a consumer with `m=k` of that device sinks k × 20 µA. Both are pulled to `VSS` while `en` is low |
| `refbuf` | `ref_in ref VDD VSS` | CMOS buffer for the reference, driven through a real source impedance |
| `pfd` | `ref div clr guard up upb dn dnb lock_hit VDD VSS` | tri-state PFD on kit flip-flops, reset delay, the 1 ns pulse guard while `guard` is high, and `lock_hit` |
| `cp` | `up upb dn dnb hiz t0 t1 t2 t3 vbn out VDD VSS` | current-steering pump, (10 + trim) × 20 µA, with a replica buffer holding the dump node at `out` |
| `lpf` | `cp vctrl park VDD VSS` | R1, C1 and C2 on the pump node `cp`, R3 to `vctrl`, C3 at `vctrl`, and the park switch to VDD/2 |
| `vmon` | `vctrl vbn vlo vhi VDD VSS` | `vlo` is high while Vctrl is under 0.40 VDD, `vhi` while it is over 0.60 VDD |
| `coil` | `a b ct VSS` | center-tapped pi model, Q = 10 at 6 GHz; the only file with ideal L, R and C |
| `tank` | `p n sp sn vctrl b0 b1 b2 b3 VDD VSS` | bank and varactors across `p`-`n`, the Cc/Ce divider to the sources `sp`, `sn` |
| `vco` | `vctrl b0 b1 b2 b3 vbg outp outn VDD VSS` | Colpitts core, tail, `tank` and `coil`; `outp`, `outn` are the tank nodes |
| `div2_cml` | `inp inn vbn outp outn VDD VSS` | CML divide-by-2 at 6 GHz |
| `div23_cml` | `inp inn p modinp modinn vbn outp outn modoutp modoutn VDD VSS` | CML 2/3 cell, used twice |
| `cml2cmos` | `inp inn vbn out VDD VSS` | CML to CMOS converter |
| `div23_cmos` | `clk p modin out modoutp modoutn VDD VSS` | static-CMOS 2/3 cell, last in the chain; `out` is the divider clock |
| `outbuf` | `inp inn en half vbn outp outn VDD VSS` | CML output buffer, its own divide-by-2, glitch-free select and gate |
| `pll_core` | `ref_in ref_clk div_clk lock_hit vlo vhi en b0 b1 b2 b3 t0 t1 t2 t3 park hiz pfd_clr guard out_en out_half clk_p clk_n VDD VSS` | the analog top, which only instantiates the blocks above |

Band code 0 is the highest frequency, so a bank bit at 1 switches its capacitor in.
