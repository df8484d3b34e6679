# Loop runs

Each closed-loop run is listed here with what it contained, its corner, its CPU time and its figures. The behavioural blocks are in `benches/behavioural/blocks.sp` and carry the same ports as the blocks under `spice/`. A mixed run takes the named blocks as transistors and the rest as behavioural stand-ins (`benches/behavioural/mixed.sh`). Every run uses trapezoidal integration, one thread, a maximum step of 3.3 ps (55 steps a 6 GHz cycle) and a 100 ps preset error with the divider lagging, so the first correction must be UP.

The four figures come from `tsmeasure lock` over the last ten reference cycles. All figures are from schematics.

## Behavioural loop

`benches/behavioural/pll.sp` (`make loop-behavioural`) closes the loop on ideal blocks: 300 uA pump, the filter of the plan (6 kohm, 72 pF, 2.4 pF, 5 kohm, 0.5 pF), 6 GHz at 0.575 V with 350 MHz/V, and a PFD with 150 ps reset delay. The PFD is live from the first reference edge, which comes 100 ps ahead of the divider edge.

| Run | Corner | CPU s | lock_error_ps | count_error | correction_sign | Note |
|---|---|---|---|---|---|---|
| pll.sp, 1.5 us | none | 3.7 | 2.2 | 0 | 1 | error under 30 ps after 65 ns, 10 % undershoot near 150 ns |

## Mixed and transistor runs

The mixed runs use the two-pass preset of the `loop` bench at tt with band 8, trim 5 and Vctrl 0.584 V (0.575 V for a behavioural oscillator).

| Transistor blocks | Cycles after release | CPU s | preset_error_ps | lock_error_ps | count_error | correction_sign | power_mw |
|---|---|---|---|---|---|---|---|
| refbuf | 60 | 7 | 92.1 | 6.5 | 0 | 1 | 0.06 |
| refbuf, pfd | 60 | 370 | 92.4 | 16.5 | 0 | 1 | 0.18 |
| refbuf, pfd, cp | 60 | 768 | 92.4 | 52.7 | 0 | 1 | 0.89 |
| every block, band 8, Vctrl 0.584 V | 1 (first pass only) | about 480 | 110.7 | not judged | | | 25.0 (last 10 ns) |
| every block, band 7, Vctrl 0.62 V | 1 (first pass only) | about 300 | not measured | not judged | | | |
| every analog block, behavioural dividers, band 8, Vctrl 0.584 V | 40 | about 2700 | 106.9 | 70.9 | 0 | 1 | 16.2 (no divider current) |

With the behavioural dividers the transistor oscillator runs 6 MHz low at the preset, so the error first grows to 128 ps and then decays slowly towards a steady 68 to 71 ps. In that run Vctrl carries about 80 mV of ripple at the tank frequency from the varactor channels, which sit directly on Vctrl with only C3 and R3 behind them.

With the transistor pump the loop settles to a steady offset of about 52 ps (divider late), against 16 ps with the ideal pump and 6.5 ps with the behavioural detector. In lock the UP pulse is 166 ps wide at VDD/2 and the DN pulse 108 ps, so the offset comes from the detector and pump pair, not from the loop.

On every block the oscillator runs at 5.925 GHz in band 8 at 0.584 V, 75 MHz under the oscillator bench's figure for that band, because the divide-by-2 input loads the tank more than the 30 fF a side that the oscillator bench assumes. Band 7 gives 5.984 GHz at 0.62 V in the first pass, so the typical preset is band 7 at 0.66 V.

## Whole loop on transistors

`signoff sim signoff/tilesynth.toml loop --corner tt` runs the `loop` bench on every block (schematics). It was run once, at tt, with band 7, trim 5 and Vctrl preset at 0.66 V, and 30 reference cycles after release. The slow and fast corners have not been run.

| Corner | CPU s | preset_error_ps | lock_error_ps | count_error | correction_sign | power_mw |
|---|---|---|---|---|---|---|
| tt | about 1680 (pass 2 alone 1453) | 104.0 | 44.3 | 0 | 1 | 23.8 |

The first pass found 5.997 GHz at the preset, and the loop ended with Vctrl at 0.678 V. The error fell from 112 ps to 39 ps after 110 ns and to 34.5 ps at the end, still decaying slowly, so `lock_typical` (30 ps) is missed. Two causes add up. The preset was 18 mV short of the lock voltage, which puts a small frequency step on top of the phase step. In lock the UP pulse is 177 ps wide at VDD/2 against 106 ps for DN, which is the same detector and pump offset as in the mixed runs. The typical preset is now 0.675 V from this run, which has not been rerun.

## CPU time

The whole transistor deck runs at about 8.7 CPU seconds per simulated nanosecond at tt (71086 points written in pass 2, mean step 2.4 ps against the 3.3 ps limit). The tt run took about 28 minutes for 193 ns of simulated time in two passes, just under the 30 minutes the plan allows. A longer run would cross that limit, so a run that settles fully (about 60 cycles) needs the two-run scheme.
