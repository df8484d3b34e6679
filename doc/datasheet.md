# tilesynth datasheet

tilesynth is a 6 GHz integer-N charge-pump PLL on IHP SG13G2 for the sampling clock of an ADC tile. A 195 to 205 MHz reference is multiplied by 30, and a CML buffer drives the converter's sampling buffer at the full rate or at half rate. This sheet gives the analog core (`pll_core`) as it stands. Every figure is from ngspice simulations with the kit's models. The tank (bank, varactors and the Cc/Ce divider) is drawn, and every figure of a bench that holds the oscillator comes from its extracted netlist; the other blocks are schematic netlists. The figures come from the block benches named, run by `signoff sim` at each corner on the commit given with the table. The start-up and calibration logic (`rtl/`) and the loop model (`model/`) are built, and the loop rows below that name the model come from it.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.2 V ± 5% |
| Temperature | -40 to 125 C |
| Reference | 195 to 205 MHz, CMOS |
| Output | 5.85 to 6.15 GHz, or half that, CML differential into 50 fF a side plus wire |
| Division | N = 30 (CML divide-by-2, then a 2/3 chain programmed to 15) |

Corners: tt is typical process at 1.2 V and 27 C, slow is the slow process at 1.14 V and 125 C with high R and C, and fast is the fast process at 1.26 V and -40 C with low R and C.

## Pins of `pll_core`

| Pin | Direction | Function |
|---|---|---|
| `VDD`, `VSS` | supply | 1.2 V |
| `ref_in` | in | reference |
| `ref_clk`, `div_clk` | out | buffered reference and divider output, to the logic |
| `lock_hit` | out | UP or DN still high after the sampling delay of either edge |
| `vlo`, `vhi` | out | Vctrl under or over the monitor's taps, which sit below VDD by drops that shrink with temperature (0.474 and 0.690 V at tt) |
| `en` | in | bias enable |
| `b0` to `b3` | in | bank code, 0 is the highest band; driven from a logic cell (about 1 kΩ or more at the tank's frequency) and not decoupled, since a drive that is stiff at 6 GHz holds the bank switches' gates still and lowers the low bands' frequency and gain |
| `t0` to `t3` | in | pump trim, (4 + trim/2) units of the bias block's reference current, about 75 to 217 µA at tt |
| `park`, `hiz`, `pfd_clr`, `guard` | in | Vctrl park at VDD/2, pump tri-state, detector clear, pulse guard |
| `out_en`, `out_half` | in | output gate and half-rate select |
| `clk_p`, `clk_n` | out | output clock |
| `gate_closed` | out | high once the output gate is closed, the logic's acknowledge |

## Performance

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Lowest band at Vctrl 0.35 V (GHz), extracted tank | 5.633 | 5.443, ringing of band 15, which does not start (below) | 5.824 | ≤ 5.85 | `osc` |
| Highest band at Vctrl 0.80 V (GHz), extracted tank | 6.330 | 6.196 | 6.475 | ≥ 6.15 | `osc` |
| Least overlap of adjacent bands (MHz), extracted tank | 58.8 | 62.6 | 61.5 | ≥ 25 | `osc` |
| Oscillator gain at 6 GHz, least to most over the bands that reach it (MHz/V), extracted tank | 193 to 268 | 186 to 268 | 266 to 327 | | `osc` |
| Largest gate voltage of the oscillator's devices (V), extracted tank | 1.37 | 1.20 | 1.55 | ≤ 1.65 | `osc` |
| Largest drain-source voltage of the oscillator's devices (V), extracted tank | 1.03 | 0.93 | 1.13 | ≤ 1.5 | `osc` |
| Shortest output pulse through enable, disable and rate changes (%) | 47.7 | 44.4 | 49.0 | ≥ 40 | `buffer` |
| Least differential output swing at full and half rate (mVpp) | 774 | 513 | 1,062 | ≥ 400 | `buffer` |
| Lock hit threshold, reference leading / divider leading (ps) | 120 / 100 | 210 / 160 | 70 / 69.9 | 50 to 300 | `pfd` |
| Guard delay (ns) | 1.25 | 1.70 | 0.92 | 0.5 to 2 | `pfd` |
| Pump current, trim 0 to 15 (µA), UP at VDD/2 | 75 to 217 | 66 to 190 | 86 to 248 | | `blocks` (Loop runs, "Bandwidth at the loop's lock point") |
| Pump static offset, worst over trims 0 and 15 and Vout 0.35 to 0.80 V (ps), pump before its base change | 7.5 | 3.2 | 23.4 | | `cp` |
| Filter R1, C1, C2, C3 at Vctrl (kΩ, pF), without the tank's 0.15 pF of C3 | 5.97, 71.9, 2.44, 0.38 | 6.69, 79.1, 2.68, 0.42 | 5.32, 64.7, 2.19, 0.34 | | `lpf` |
| Bias start-up (ns) | 144 | 233 | 95 | ≤ 300 | `bias` |
| Park of C1 to 1% (ns) | 181 | 224 | 153 | ≤ 300 | `lpf` |
| Park switch leak into C1, switch open (nA) | 0.04 | 7.3 | 0.10 | | `lpf` |
| Reference spur (dBc), `spur` | -82.9 | -82.8 | -83.2 | ≤ -42 | `spur` |
| Reference spur, ten mismatch samples at tt (dBc), `spur_mismatch` | -84.6 to -81.3 | | | ≤ -42 | `spur` |
| Integrated jitter, 10 kHz to 100 MHz (ps rms), model estimate (`jitter`, `jitter_corners`) | 0.34 | 0.32 | 0.27 | ≤ 1.5 | `blocks`, model |
| Integrated jitter, stretch goal (ps rms), model estimate (`jitter_stretch`) | 0.34 | | | ≤ 1.2 | `blocks`, model |
| Integrated jitter by source at tt / slow / fast (ps rms), model estimate: pump, bias block, oscillator devices, filter resistors | 0.28, 0.15, 0.10, 0.08 | 0.29, 0.04, 0.08, 0.09 | 0.22, 0.13, 0.08, 0.07 | | `blocks`, model |

The oscillator's range, overlap, gain and device-voltage rows are from bench `osc` in the sign-off run of 0828c61 (Loop runs, "Sign-off run of 0828c61"; at fast from bench `osc` on the table of stand-in fits, Loop runs, "Stand-in fits kept in a table", which gave the figures that the voided run of 0828c61 had printed), and the filter rows from the earlier runs named in Loop runs (29f393e and 551f51c). At slow the lowest bands do not start: band 15, and bands 11 to 14 at the low Vctrl points. Bench `osc` reads each frequency over 12 cycles from 2.5 ns and does not check that the swing holds, so the lowest band's figure there (5.443 GHz) is the ringing of band 15 after the bench's kick, not an oscillation. At slow the points that do not start lie below 5.85 GHz and the band search never uses them; 5.85 to 6.15 GHz is covered there by the bands that do start. The bench drives the bank code from kit logic cells, as the logic does, and loads the tank with a capacitor a side for the output buffer, fitted to the buffer itself at bands 3, 7 and 12 for each corner and temperature by `make osc-standin` (55.8 to 67.7 fF over the corners, against the fixed 67 fF used before; Loop runs, "Oscillator curves on the buffer's own load"). The oscillator's curves, and so the trim table and the bandwidth rows, are measured that way, and the project row `curve_agreement` holds the model's 6 GHz point in the loop's preset band within 10 mV of the core's own. The loop figures on transistors and their runs are in `doc/runs.md`. The jitter rows are one estimate from device noise and simulated sensitivities, judged against the limit and against the stretch goal: `tsmodel all` on the parameter files of bench `blocks` at each corner in the sign-off run of 0828c61, which equal the committed ones. The pump's noise is measured at trim 10, above the trims the table holds, so its share reads high. The specification states jitter at tt only. The spur rows come from bench `spur` in the same run: the oscillator's gain measured at the corner on the extracted tank, then the detector, pump and filter on transistors (schematic) closed through a behavioural oscillator with that gain. The park leak comes from bench `lpf` on the stacked switch (`doc/runs.md`, "Divider and park switch at the crossings"). The output-buffer, lock-hit and guard rows, and the output buffer's ten mismatch samples at tt (46.8 to 48.2%), come from the sign-off run of c39f859 (Loop runs, "Sign-off run of c39f859"); the run of 1e07c8c gave the same figures (Loop runs, "Sign-off run of 1e07c8c").

## Power at tt

| Block | Current (mA) | Source |
|---|---|---|
| Oscillator tails | 9.0 | mirror ratio, `vco` |
| Divider chain | 5.9 | bench `divider` |
| Output buffer | 7.3 | bench `buffer` |
| Pump, trim 0 to 15 | not measured on the pump of 4 fixed units and half-unit steps (0.64 to 0.94 on an earlier 10-unit one) | bench `cp` |
| Bias | 0.28 | bench `bias` |
| Detector and reference buffer | 0.17 | bench `pfd` |
| Vctrl monitor | 0.02 | bench `vmon` |
| Whole core in lock, output on | 27.4 mW | ten reference cycles of the whole loop on transistors with the extracted tank, bench `loop` in the sign-off run of commit 551f51c |
| Start-up and calibration logic | 4.0 mW | bench `flow` on the routed block at the typical corner, vectorless with 0.1 transitions a clock period on every input (`doc/logic.md`, Flow), with the bounded waits on the divider domain (the same script gives 3.76 mW on the logic before them; the 3.27 mW of the sign-off run of b5f4b95 was not reproduced and the difference was not traced) |

The specification's limit is 36 mW at tt with the buffer included. The core and the logic together draw about 30.7 mW. The logic's figure is the flow's estimate, not a transistor simulation.

## Crossings

The sign-off corners tie the slow process to 125 C and the fast process to -40 C. Every block's bench has also been run at the four crossings that the specification's ranges allow and those corners do not reach (`make crossings`, corners in `benches/crossings.toml`, schematic blocks on the extracted tank), and the lock samplers, the divide-by-2 and the output buffer were mended for them. The table gives each bench's rows there on the present design. Runs and CPU times are in `doc/runs.md`, sections "Lock samplers back in", "Divide-by-2 at 0.2 V a side", "Output buffer at the tank swings of bench `osc`" and, for the model's rows with the trim table in place, "Bandwidth at the loop's lock point", and for `bias`, `vmon`, `cp` and `lpf` "Block benches at the crossings" (earlier tree, blocks unchanged since).

| Bench | slow process, -40 C, 1.14 V | fast process, 125 C, 1.14 V | slow transistors, low R and C | fast transistors, high R and C |
|---|---|---|---|---|
| `bias` | met | met | met | met |
| `vmon` | window 3.8 mV wider than the widest band step | runs | runs | runs |
| `cp` | runs | runs | runs | runs |
| `lpf` | park 225 ns, leak 0.005 nA | park 181 ns, leak 8.9 nA | park 152 ns, leak 7.3 nA | park 224 ns, leak 0.1 nA |
| `pfd` | met, 210 / 140 ps (150 / 120 ps at 1.26 V) | met, 100 / 80 ps (80 / 70 ps at 1.26 V) | met, 160 / 120 ps | met, 90 / 90 ps |
| `divider` | met, 0.006 cycles (0.008 at 1.26 V) | met, 0.016 cycles (0.047 at 1.26 V) | met, 0.026 cycles | met, 0.008 cycles |
| `osc` | met | met | met | met, range 5.439 to 6.152 GHz |
| `buffer` | met, 44.6%, 678 mVpp; one of two mismatch samples 1.5%, missed | met, 49.0%, 637 mVpp | met, 48.2%, 516 mVpp | met, 44.9%, 1,043 mVpp |
| `blocks`, model, at every lock point the band search can leave, detector gain at the loop's lock point | 3.11 to 4.18 MHz, 1.13 dB, met | 5.00 to 8.83 MHz, 1.67 dB, `bandwidth_high` and `peaking` missed | 2.19 to 3.73 MHz, 1.80 dB, `bandwidth_low` and `peaking` missed | 6.19 to 7.82 MHz, 2.57 dB, `bandwidth_high` and `peaking` missed |

The lock-hit and divider rows at slow process and -40 C and at fast process and 125 C, at both supply ends, are rows of `signoff/tilesynth.toml`, and the divider and buffer rows at the two crossings of transistors against R and C are judged by `signoff/rc_crossings.toml`, so CI runs them. The misses stand under `crossings` in `signoff/pending`, each with what has been tried. The `osc` row comes from `make crossings` on the deck with the fixed 67 fF stand-in for the output buffer and was not run again on the fitted one; the `blocks` row is from `make model-crossings` on the fitted one, with the present trim table (Loop runs, "Oscillator curves on the buffer's own load").

## Plots

`make plots` makes the runs behind these plots under `build/plots/`, one after another, and redraws them (about an hour of wall time on a shared machine, outside CI). Each plot names its command, corner and tree at the bottom.

![Lock transient](plots/lock.png)

The loop settles from a 100 ps phase step at tt. The blue trace is the settling run of bench `loop` (schematic blocks, with a behavioural oscillator and divide-by-30 fitted to transistor runs on the extracted tank), and the red one is the model's phase step from the same error (`tsmodel step`). Over the last ten of 100 cycles the error is 25.5 ps, and the model stays within 6.4% of the step. Run: `signoff sim signoff/tilesynth.toml loop --corner tt --out build/plots/loop` on the tree of 0ef75b8 with uncommitted changes (none under `spice/`).

![Phase noise by source](plots/phase_noise.png)

Closed-loop phase noise at tt by source, an estimate from the model (`tsmodel spectrum --params model/params/tt.txt`, band 7 locked at 6 GHz, `make plots-noise` on the tree of 894fc96, whose parameter file bench `blocks` wrote with the tail filter in). Integrated from 10 kHz to 100 MHz it gives 0.26 ps, of which the pump gives 0.17 ps and the bias block, now behind the tails' 30 to 42 kHz low-pass, 0.14 ps (1.11 ps before the filter). The pump's flicker noise leads below about 1 MHz. On the present pump of 4 fixed units and half-unit steps, whose curve was not redrawn, the same estimate is 0.34 ps, of which the pump gives 0.27 ps (`tsmodel all` on the committed `model/params/tt.txt`).

![Oscillator bands](plots/tuning.png)

The sixteen bands at tt on the extracted tank, each drawn through the four Vctrl points that the deck measures (0.35, 0.50, 0.65 and 0.80 V). Band 0 is the highest. The lowest band reaches 5.625 GHz at 0.35 V, the highest reaches 6.324 GHz at 0.80 V, and adjacent bands overlap by 58.1 MHz or more, which covers the 5.85 to 6.15 GHz range (dashed). Run: `signoff sim signoff/tilesynth.toml osc --corner tt --out build/plots/osc`, then the same deck again with every band at four points (`doc/plots/bands.sh`), on the same tree.

## Tank layout

The tank is drawn by `layout/tank.py` on the kit's PCells: 54.40 by 189.00 µm (10,282 µm²), with the p and n halves mirrored about the centre line, the bank's fifteen unit rows interleaved by bit, the varactors in two columns a side under the tank nodes' top-metal bus, and the Cc/Ce capacitors at the top. It passes the kit's DRC deck (density and antenna rules not run) and matches the schematic in LVS (`signoff/tank.toml`). The layout adds about 80 fF of wiring to each tank node, and with the coil at 0.922 nH the bands move down by 11 to 55 MHz at the bottom of the range and by 254 to 279 MHz at the top against the schematic (`doc/runs.md`, section "Tank settled, drawn and back in the loop").

![Tank layout](plots/tank_layout.png)

The picture is drawn from the cell's GDS by `layout/tank.py` (`make layout-png`, which `make plots` runs), on the same tree.
