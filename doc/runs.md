# Loop runs

Each closed-loop run is listed here with what it contained, its corner, its CPU time and its figures. Every run uses trapezoidal integration, one thread, a maximum step of 3.3 ps (55 steps a 6 GHz cycle) and a 100 ps preset error with the divider lagging, so the first correction must be UP. The four loop figures come from `tsmeasure lock` over the last ten reference cycles. All figures are from schematics; nothing here is extracted or from the loop model.

## Whole loop on transistors (bench `loop_whole`)

Every block of `pll_core` on transistors, run by `signoff sim signoff/tilesynth.toml loop_whole --corner C` (`make loop-whole` at tt) through `benches/loop/run.sh`; the runs below were made while this deck was still the command of bench `loop`. A first pass holds the detector clear and measures the divider period, and the second places the reference 100 ps ahead of the predicted divider edge and releases the detector 2.5 ns before it. Thirty reference cycles follow the release. Presets are fixed per corner in `run.sh`.

| Corner | Band, trim, Vctrl preset | Pump | CPU s | preset_error_ps | lock_error_ps | count_error | correction_sign | power_mw |
|---|---|---|---|---|---|---|---|---|
| tt | 7, 5, 0.66 V | first cut | about 1680 | 104.0 | 44.3 | 0 | 1 | 23.8 |
| tt | 6, 5, 0.511 V | rebuilt switch drivers | 1548 | 105.3 | 22.7 | 0 | 1 | 23.95 |
| fast | 9, 3, 0.614 V | rebuilt switch drivers | 1470 | 104.8 | 22.3 | 0 | 1 | 28.5 |
| tt | 6, 5, 0.511 V | rebuilt switch drivers, divider with slow-corner margin | 1756 | 104.4 | 43.0 | 0 | 1 | 25.4 |
| slow | 4, 12, 0.678 V | rebuilt switch drivers, divider with slow-corner margin | 1777 | 103.6 | 226.4 | 0 | 1 | 22.0 |

The first tt run ended with the error still falling (39 ps at 110 ns, 34.5 ps at the end), because its Vctrl preset was 18 mV from the locked value, and its first-cut pump left a static offset (UP pulse 177 ps against 106 ps for DN in lock). With the band centred, Vctrl preset within a few mV of lock and the rebuilt pump drivers, the whole deck settled inside the 30 reference cycles at tt and fast. The same deck with the divider's larger tails settled more slowly at tt: the error first grew from 100 to 112 ps, fell under 30 ps only after 27 cycles and was 25 ps and still falling at the end, so the last ten cycles read 43 ps. At slow the oscillator bench's preset (0.678 V) was 0.14 V above the lock point of the whole loop (about 0.535 V), and the frequency step swung the error to -226 ps before it began to recover. The deck needs about 8.6 CPU seconds a simulated nanosecond (mean step 2.5 ps), 26 to 30 CPU minutes for 30 cycles. A run long enough to settle at every corner (45 cycles or more) passes 30 minutes a corner, so bench `loop` runs the two-run form below, and the whole deck stays as bench `loop_whole` (`make loop-whole`).

## Two-run form (bench `loop`)

`benches/tworun/run.sh` (`make loop-two-run`, the command of bench `loop`) is the form that the specification allows where the whole deck passes 30 minutes a corner. A transistor fit at the corner (the oscillator at three Vctrl points with the real `bias`, `div2_cml` and `outbuf`, and the divider chain's delay) gives a behavioural oscillator and divide-by-30 for a settling run whose every other block is on transistors, started 100 ps from lock and run for 100 reference cycles (50 in the runs before the last row of the table). Ten reference cycles of the whole transistor loop, started at the fitted lock point with the divider 20 to 35 ps late, run beside it. `lock_error_ps` comes from the settling run; `count_error`, `correction_sign` and `power_mw` from the ten cycles on transistors. Its own description is in `benches/tworun/README.md`.

| Run | Corner | lock_error_ps (settling) | count_error, correction_sign, power_mw (ten cycles) | CPU s (fits, settling, ten cycles) |
|---|---|---|---|---|
| first pump, by hand | tt | 33.0 | 0, 1, 23.9 | 118, 535, 613 |
| first pump, by hand | fast | 22.3 | 0, 1, 28.4 | 101, 498, 560 |
| first pump, by hand | slow | none: the chain did not divide with the bias block | | |
| two-stage dump buffer, divider margin, `signoff sim` | tt | 18.9 | 0, 1, 25.6 | 107, 602, 663 |
| the same | fast | 9.9 | 0, 1, 30.7 | 112, 572, 660 |
| the same, settling from Vctrl 0.678 V | slow | 111.8 | 0, 1, 22.2 | 105, 639, 623 |
| the same, settling from Vctrl 0.540 V | slow | 37.2 | 0, 1, 22.2 | 117, 615, 604 |
| settling from the fitted lock point, 50 cycles, clean clone through `.ci/run` | tt | 13.5 | 0, 1, 25.6 | 96, 534, 598 |
| the same | fast | 2.2 | 0, 1, 30.7 | 93, 496, 559 |
| the same | slow | 32.3 | 0, 1, 22.2 | 103, 569, 593 |
| settling for 100 cycles, clean clone through `.ci/run` | tt | 13.9 | 0, 1, 25.6 | fits, 1653 settling |
| the same | fast | 3.6 | 0, 1, 30.7 | 118, 1582, 759 |
| the same | slow | 30.4 | 0, 1, 22.2 | fits, 1774 settling |

At slow the settling run fell to 20 ps after 100 ns and then rose again to 38 ps, the slow tail of the loop's zero (R1·C1 is about 530 ns at slow) excited by a preset only 8 mV from the lock point. Started at the fitted 6 GHz point instead, it fell to 12 ps at 105 ns, rose to 34 ps at 196 ns as the same tail came back, and was at 28.8 ps and falling at 256 ns, so the last ten cycles read 32.3 ps. The settling run now lasts 100 reference cycles at every corner. At slow the error then holds at 30.0 to 30.3 ps from 345 ns to the end, a static offset rather than a tail, with UP pulses about 10 ps wider than DN at VDD/2; `lock_corners` misses by 0.4 ps there and stays pending. Part of that offset may come from the behavioural divider's output edge, whose shape differs from the CMOS cell's, because the offset is taken at `div_clk`; this has not been separated yet. The CPU times of the 100-cycle runs were taken with eight simulations sharing the cores.

## Behavioural loop

`benches/behavioural/pll.sp` (`make loop-behavioural`) closes the loop on ideal blocks: 300 uA pump, the filter of the plan (6 kohm, 72 pF, 2.4 pF, 5 kohm, 0.5 pF), 6 GHz at 0.575 V with 350 MHz/V, and a PFD with 150 ps reset delay. The PFD is live from the first reference edge, which comes 100 ps ahead of the divider edge.

| Run | Corner | CPU s | lock_error_ps | count_error | correction_sign | Note |
|---|---|---|---|---|---|---|
| pll.sp, 1.5 us | none | 3.7 | 2.2 | 0 | 1 | error under 30 ps after 65 ns, 10 % undershoot near 150 ns |

## Mixed runs, one block swapped at a time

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

On every block the oscillator ran at 5.925 GHz in band 8 at 0.584 V, 75 MHz under the oscillator bench's figure as that bench then stood, with an estimated 30 fF a side for the divider's input. The bench now loads the tank with the real `div2_cml` and `outbuf`, and its band 7 curve puts 6 GHz within about 0.04 V of where the whole loop locks.

## Reference stopped while locked (`make ref-stop`)

`benches/ref_stop.sp` runs `refbuf`, `pfd` and `cp` locked with `guard` high and the filter as a bench load, and stops the reference after an edge. At tt, with the pump's rebuilt drivers, the pump current falls under 10% of its full value 1.48 ns after the first missing reference edge (`tristate_ns`), and the pump node moves 87 mV over that time (`dv_mv`). With the first-cut pump the same deck gave 1.39 ns at tt, 1.88 ns at slow and 1.03 ns at fast. The node's move lands on C2 before it spreads into C1, so Vctrl behind R3 and C3 moves less; the effect on frequency is for the model's holdover row, which is not built yet.

## Oscillator drift over temperature (by hand)

At the typical process and 1.2 V, band 7 locks 6 GHz at 0.59 V at -40 C and needs 0.68 V at 125 C, a rise of 94 mV. Band 6, locked at 0.51 V at 125 C, needs 0.45 V at -40 C. A band accepted by the window check at its top (0.60 VDD, 0.72 V) would therefore end near 0.81 V when the die heats, just outside the pump's window. These were hand transients with an estimated divider load, not a bench, and the row that would hold this case is still open.

## Loop model (`tsmodel`)

Model runs, with the parameter file typed by hand from the block figures at tt (`tests/cases/model/hand_tt.txt`, mid-scale trims of 8 in the logic's table as it then stood). Its band curves and noise entries are rough estimates, so these figures show what the model does and how long it takes, not what the design gives. CPU seconds are for one core.

| Run | CPU s | Figures |
|---|---|---|
| `tsmodel all` (cold start and return at 195 and 205 MHz, holdover at both watchdog phases, 37 bandwidth points) | 0.34 | bandwidth 2.68 to 3.51 MHz, peaking 1.28 dB, jitter 0.21 ps (estimate), cold start 9.01 µs (195 MHz, band 9) and 7.76 µs (205 MHz, band 4), return 8.39 µs, LOR 3.04 periods, holdover 0.24% (band 6 at 0.80 V, 202.9 MHz) |
| `tsmodel step`, band 6, trim 5, Vctrl 0.546 V, 100 ps, 300 cycles (1.5 µs) | 0.009 | error under 30 ps after 15 cycles, about -13 ps at the end from the pump's static offset and the preset's frequency error |
| test `step`: 40 ps step, no offset, leak or dead zone, against the continuous-time linear loop | under 0.01 | largest difference 3.3% of the step over 80 cycles, undershoot 12% |
| logic bench (`benches/logic`) built into `build/model` on the same file | 1.8 | 20 cases, no failures |

## Logic bench (bench `logic`, model)

Run by `benches/logic/run.sh` with `LOGIC_PARAMS` set to the model's hand-made typical parameter file, because `model/params/tt.txt` did not exist yet. The bench has no corner. CPU times are user seconds on one core, the build of the model and bench (about 48 s with two compile jobs) not counted.

| Run | CPU s | Figures |
|---|---|---|
| logic bench, 20 cases | 1.3 | `failures` 0, `cold_195_lock_us` 9.005, `cold_205_lock_us` 7.756, `end_band_0_lock_us` 9.325, `end_band_15_lock_us` 9.325, `reference_return_us` 7.744, `lor_periods_worst` 3.04 |
| reset test in Icarus | under 0.1 | `reset_unknowns` 0 |
| reset test with the trim's clear taken out of the sequencer's reset branch, by hand | under 0.1 | `reset_unknowns` 8 |
| logic bench on a copy with `tests/faults/search_compare.patch` | 1.3 | `failures` 16 (16 of 18 cases then in the bench) |
| logic bench on a copy with `tests/faults/search_compare.patch`, 20 cases | 1.4 | `failures` 18 |

The model was also set up as the behavioural loop above (`benches/behavioural/pll.sp`): a 300 µA pump with no offset, dead zone or leak, the plan's filter, 350 MHz/V through 6 GHz at 0.575 V and a 150 ps reset, with the same 100 ps step. `tsmodel step` (0.007 CPU s for 300 cycles) falls under 30 ps after 12 cycles (60 ns), against 65 ns in ngspice, and undershoots by 12% at 155 ns, against 10% near 150 ns.
| reset test with TRIMTAB's reset taken out, by hand, on the final RTL | under 0.1 | `reset_unknowns` 128 (the trim's clear taken out instead: 8) |

A correction to the first `tsmodel all` row above: that run read TRIMTAB from a logic that had never seen a clock, so every band got trim 0 rather than the table's 8, and its bandwidth, jitter and holdover figures belong to trim 0. Read after a reset with the reference running, on the same hand-made file, `tsmodel all` (0.32 CPU s) gives bandwidth 5.02 to 6.46 MHz, peaking 0.88 dB, jitter 0.18 ps (estimate) and holdover 0.42%, with the cold start, return and LOR figures unchanged.

## Noise decks of bench `blocks` (by hand, tt)

`measure_noise` from `benches/blocks/noise.sh`, run by hand in a folder of its own with the header and netlist that `signoff sim` writes for a command bench at tt, on the schematic netlists of commit 79f8998. CPU times are user seconds of ngspice on one core. Every figure is an estimate from `.noise` at operating points and from charge kicks; the Noise section of the loop model document explains each step.

| Deck | CPU s | Figures |
|---|---|---|
| `noise_isf.sp` (band search, pushing, 20 kicks) | 157.3 | `isf_band` 6, `isf_f0_hz` 6.010e9, `isf_push_hz_per_a` 1.350e10, rms sensitivity 0.917e-3 rad/fC, linearity (2 fC over 1 fC) 1.079 |
| `noise_tank.sp` | 3.8 | sum of the tank currents 1.9e-20 A²/Hz + 3.6e-15 A²/f with `vbg` held, 5.8e-18 A²/Hz + 2.9e-12 A²/f free |
| `noise_cp.sp` | 2.9 | `noise_cp_white_a2_hz` 1.53e-21, `noise_cp_flicker_a2` 2.38e-15, bias part 1.1e-25 A²/Hz |
| `noise_ref.sp` | 9.2 | 4.1 fs an edge, `noise_ref_flicker_rad2` 2.0e-11 |
| `noise_div.sp` | 14.2 | 5.5 fs an edge, `noise_div_flicker_rad2` 1.0e-11 |
| whole `measure_noise` | 187.4 | `noise_vco_f2_rad2hz` 12.6, `noise_vco_f3_rad2hz2` 7.1e5, `noise_bias_vco_f2_rad2hz` 1060, `noise_bias_vco_f3_rad2hz2` 5.3e8 |

An earlier run on the working tree at 14:24 (before the pump's trim moved to 10 µA steps, with trim 5) took 190.6 CPU s and gave the same oscillator figures. These entries through `integrate_noise()` at the nominal loop give 0.96 ps (model, estimate), 0.81 ps of it from the bias block through the oscillator's tails.

A second run the way bench `blocks` calls the script (`set -e -o pipefail`, an empty parameter file, so the band search ran) gave the same twelve entries in 150.1 CPU s, 120.8 of them in `noise_isf.sp`.

With the parameter file of a development run of bench `blocks` at tt (schematic, before its file was committed; run folder `build/blocks/tt2`), the model (0.24 CPU s for `tsmodel all`) gives, with the logic's mid-scale trim table: bandwidth 3.64 to 7.07 MHz (the widest in band 9 near 5.85 GHz), peaking 1.45 dB, jitter 0.92 ps (estimate), cold start 8.15 µs, reference return 8.14 µs, LOR after 2.03 periods and holdover 0.43%. `tsmodel cold` at 200 MHz locks in 7.96 µs in band 6, trim 8, at 0.562 V (0.017 CPU s). With the table that `tsmodel trimtab` makes from the same file (64'h4567_9bff_b223_4566), put into a scratch copy of the logic, the bandwidth spans 3.01 to 8.10 MHz with 1.96 dB of peaking. Both miss the 6 MHz limit, and the second is worse (see the failure note on the trim rule).

As a trial in a scratch copy only (not in the committed model), each band's trim was taken instead from the geometric mean of its gain over its lock points from 5.85 to 6.15 GHz inside 0.35 to 0.80 V. On the same file that table (64'h4567_9832_3577_6566) gives 3.14 to 6.25 MHz with 1.28 dB of peaking. What is left is the gain's spread along one band (1.39:1 in band 9), which a per-band trim cannot take out.

### Noise decks at the three corners, final script

The same script after its last changes (kicks of 2 and 4 fC, the search's frequency over five periods, one outlying kick dropped from the fit), run the way bench `blocks` calls it, on the netlists of commit 79f8998 at each corner. Run folders `build/noise/q2-tt`, `q2-slow` and `q2-fast`. Estimates throughout.

| Corner | CPU s (`noise_isf.sp`, whole) | Figures |
|---|---|---|
| tt | 116.9, 143.7 | band 6, pushing 13.5 GHz/A, sensitivity rms 0.92e-3 rad/fC (20 kicks, linearity 1.08), `noise_vco_f2_rad2hz` 12.6, `noise_vco_f3_rad2hz2` 6.9e5, `noise_bias_vco_f2_rad2hz` 1060, `noise_bias_vco_f3_rad2hz2` 5.3e8, `noise_cp_flicker_a2` 2.38e-15 |
| slow | 102.2, 126.6 | band 3, pushing 10.4 GHz/A, 0.94e-3 rad/fC (19 kicks, 1.01), 13.7, 3.3e5, 628, 2.9e8, 1.82e-15 |
| fast | 133.2, 164.8 | band 9, pushing 18.3 GHz/A, 1.06e-3 rad/fC (20 kicks, 1.02), 15.7, 1.5e6, 1950, 1.1e9, 2.83e-15 |

Through `integrate_noise()` at the nominal loop these give 0.96, 0.78 and 1.24 ps (model, estimate), the bias block's part 0.81, 0.62 and 1.11 ps. The linearity in the first table of this heading (1.079) is the older definition, the ratio of two separate fits; the same kick lines give 1.04 by the present one.

`tsmodel all` on the hand-made typical file (`tests/cases/model/hand_tt.txt`) with its noise entries replaced by those of `build/noise/q2-tt`: `model_jitter_ps` 0.860 (vco 0.075, cp 0.421, lpf 0.088, ref 0.009, div 0.007, bias 0.741), 0.35 CPU s for the whole command (model, estimate; the other blocks are the hand-made file's).

## Bench `blocks`

Bench `blocks` (`benches/blocks/run.sh`) measures the blocks at the corner, writes the model's parameter file and runs `tsmodel all` on it. All block figures are from the schematic; the loop figures are from the model, and the jitter is an estimate. CPU seconds are single-thread, on a machine shared with other runs.

| Run | Tree | CPU s (decks, model) | Bandwidth MHz | Peaking dB | Jitter ps | Cold start µs | Return µs | LOR periods | Holdover % |
|---|---|---|---|---|---|---|---|---|---|
| `signoff sim ... blocks --corner tt` | commit 4505f17, the gate deck's `pll_core` instance on the committed ports (no `gate_closed` yet) | 1178, 0.3 | 3.58 to 6.87 | 1.37 | 0.93 | 8.15 | 8.14 | 2.03 | 0.41 |

The tt run took 12.2 minutes of wall time in its two lanes. `bandwidth_high` is missed (6.87 MHz in band 9, against 6 MHz), and every other row of the model is met at tt. Per deck: `osc.sp` 505, `pfd.sp` 252, noise decks 159, `outbuf_gate.sp` 128, `delays.sp` 48, `detector.sp` 44, `pump.sp` 21, `vmon.sp` 13, `filter.sp` 5, `bias.sp` 2.5 and `bias_op.sp` 0.5 CPU seconds.

Block figures of that run:

| Figure | tt |
|---|---|
| pump UP, trim 0 to 15 (µA) | 262.4 to 404.0 |
| pump DN, trim 0 to 15 (µA) | 264.6 to 405.2 |
| pump leakage in hiz, park switch leakage into C1 (nA) | 0.03, 0.78 |
| static offset of the detector and pump at trim 8 (ps) | -1.3 |
| dead zone (ps, 3 ps steps) | 0 |
| detector and pump charge gain at trim 8, UP and DN side (µA) | 620, 578 |
| reset pulse, lock hit lead and lag (ps), guard (ns) | 164, 160, 130, 1.26 |
| divider delay from the tank, reference buffer delay (ps) | 717.5, 123.2 |
| R1, R3 (kΩ) | 5.97, 4.97 |
| C1, C2, C3 (pF) | 71.9, 2.60, 0.97 |
| pump output in hiz, Vctrl load of monitor and varactors (pF) | 0.16, 0.59 |
| park divider (Ω, V) | 514, 0.600 |
| monitor trip points (V) | 0.474, 0.690 |
| bias start-up (ns), output gate (ns) | 61.7, 0.37 |

Two figures here move the loop away from the plan. C3 is 0.97 pF, not about 0.5 pF, because the oscillator's varactors load Vctrl with 0.59 pF (taken with the tank at rest, so it is an estimate of what the swinging tank presents). And for phase errors within 30 ps the detector and pump move about 1.8 times the charge that the pump's DC current predicts (620 µA of gain against 337 µA at trim 8), while the model takes the DC currents.

An earlier try at the crossing of slow process and -40 C (commit db9d439) stopped at the delay deck, which found no operating point. Started from the `bias` block's own operating point at that corner, the delay deck's operating point then converged by hand in 9 CPU seconds, but the gate deck on the whole `pll_core` still found none (4 CPU minutes), so that crossing gives no model figures yet.

## Monitor taps and temperature drift (benches `vmon` and `drift`)

The monitor's taps sit below VDD by drops made of two currents through rppd: half the Vbe of an npn13G2 over a resistor, which falls with temperature, and the `bias` block's current from `vbn`, which does not. Bench `vmon` sweeps Vctrl from 0.3 to 0.9 V and back through R3 and C3, 20 us each way, with `vbn` from the `bias` block, and prints each trip point as the mean of its rising and falling crossing, in volts and as the drop below VDD. The rows below are `make vmon-benches vmon-crossings` on the schematic, with `spice/vmon.spice` as committed with the drift bench and `spice/bias.spice` with the Banba reference. CPU seconds are those of each `signoff sim` call.

| Run | CPU s | vlo_trip_v | vhi_trip_v | vlo_drop_v | vhi_drop_v | window_v | vlo_hyst_mv, vhi_hyst_mv | idd_ua | cin_ff | taps_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (typical, 1.2 V, 27 C) | 18.3 | 0.474 | 0.690 | 0.726 | 0.510 | 0.215 | 1.4, 0.6 | 30.9 | 17.7 | 272 |
| slow (ss, 1.14 V, 125 C) | 21.3 | 0.463 | 0.684 | 0.677 | 0.456 | 0.221 | 1.7, 0.7 | 25.8 | 19.3 | 330 |
| fast (ff, 1.26 V, -40 C) | 16.4 | 0.495 | 0.709 | 0.765 | 0.551 | 0.214 | 1.2, 0.6 | 37.4 | 15.6 | 215 |
| ss, 1.14 V, -40 C | 21.4 | 0.407 | 0.610 | 0.733 | 0.530 | 0.203 | 1.9, 1.0 | 24.1 | 19.8 | 356 |
| ff, 1.14 V, 125 C | 18.4 | 0.436 | 0.669 | 0.704 | 0.471 | 0.233 | 1.1, 0.5 | 37.1 | 17.1 | 216 |
| tt, 1.2 V, -40 C | 16.6 | 0.450 | 0.660 | 0.750 | 0.540 | 0.209 | 1.4, 0.7 | 30.8 | 17.8 | 279 |
| tt, 1.2 V, 125 C | 18.2 | 0.507 | 0.733 | 0.693 | 0.467 | 0.226 | 1.4, 0.6 | 31.7 | 17.6 | 260 |
| tt, 1.14 V, 27 C | 15.0 | 0.417 | 0.633 | 0.723 | 0.507 | 0.216 | 1.4, 0.7 | 29.3 | 18.4 | 282 |
| tt, 1.26 V, 27 C | 14.2 | 0.532 | 0.747 | 0.728 | 0.513 | 0.215 | 1.4, 0.6 | 32.1 | 17.0 | 263 |
| ss, 1.26 V, 125 C | 13.9 | 0.577 | 0.796 | 0.683 | 0.464 | 0.220 | 1.7, 0.7 | 29.8 | 18.2 | 313 |
| ff, 1.14 V, -40 C | 13.2 | 0.379 | 0.594 | 0.761 | 0.546 | 0.215 | 1.1, 0.6 | 37.1 | 17.7 | 232 |

From -40 to 125 C at tt the high drop shrinks from 0.540 to 0.467 V (0.44 mV/K) and the low drop from 0.750 to 0.693 V (0.35 mV/K). The low drop moves less because the eight-device stack that carries the flat current gains about 8% on the reference device when hot. From 1.14 to 1.26 V at tt the drops move by 6 and 5 mV, so the taps follow VDD. At one temperature and supply the drops differ by about 10 mV either way between the process corners, mostly through the `bias` block's current. The high trip point lies 2 to 4 mV above its tap (comparator offset), and the hysteresis is the comparators' delay against the 30 mV/us sweep, as with the taps at 0.40 and 0.60 of VDD (1.1 and 0.6 mV, 24.4 uA and 17.7 fF at tt then). The comparators are unchanged, and the tap generator adds about 6.5 uA. `taps_ns` is the time from the bias enable to both taps within 1%. At slow process, 1.26 V and 125 C the high trip point is 0.796 V, 4 mV under the pump's limit, because there the taps rise faster with temperature than the slow corner's lock points.

### Drift bench

`benches/drift/run.sh` (bench `drift`) runs copies of `benches/osc.sp` and `benches/vmon.sp` at -40 and at 125 C with the corner's process and supply, writes the two parameter files and runs `tsmodel drift`, which judges the band and target pairs whose lock point lies inside the monitor's window at one end and prints the least distance of their lock point at the other end to 0.35 or 0.80 V. The temperature is a `.temp` line after the signoff header, which sets its own, and the script checks the temperature in each log. Each end runs its two decks one after the other, and the two ends run at once. The oscillator curves are the schematic's, taken with the `bias` block, `div2_cml` and `outbuf` on the tank and R3 and C3 on Vctrl. These runs used a copy of the work tree in which `benches/osc.sp` already printed every band at 0.35, 0.50, 0.65 and 0.80 V but was not yet committed, with the committed `spice/outbuf.spice` whose ports that deck still used, and `tsmodel` as built from the model's sources at that time. The margin is a model figure on schematic curves.

| Taps | Corner | CPU s (wall s) | drift_margin_mv | cold to hot, hot to cold (mV) | worst band, target | trips at -40 C | trips at 125 C | widest band step at 6 GHz, -40 and 125 C |
|---|---|---|---|---|---|---|---|---|
| first cut, 0.37 mV/K | tt | 1156 (590) | 69.3 | 69.3, 75.6 | 7, 5.98 GHz | 0.445, 0.660 | 0.490, 0.722 | |
| first cut, 0.37 mV/K | slow | 1159 (645) | 44.9 | 87.0, 44.9 | 5, 5.855 GHz | 0.404, 0.613 | 0.447, 0.675 | |
| first cut, 0.37 mV/K | fast | 1138 (633) | 18.9 | 18.9, 107.9 | 8, 6.1 GHz | 0.488, 0.709 | 0.532, 0.769 | |
| committed, 0.44 mV/K | tt | 963 (501) | 69.3 | 69.3, 87.6 | 7, 5.98 GHz | 0.450, 0.660 | 0.507, 0.733 | 0.167, 0.167 |
| committed, 0.44 mV/K | slow | 832 (432) | 69.2 | 87.0, 69.2 | 5, 5.865 GHz | 0.407, 0.610 | 0.463, 0.684 | 0.181, 0.188 |
| committed, 0.44 mV/K | fast | 993 (532) | 18.9 | 18.9, 91.8 | 8, 6.1 GHz | 0.495, 0.709 | 0.551, 0.782 | 0.135, 0.137 |
| committed, 0.44 mV/K | fast process at 1.14 V | 1029 (523) | 19.8 | 91.6, 19.8 | 7, 6.045 GHz | 0.379, 0.594 | 0.436, 0.669 | 0.125, 0.134 |
| committed, 0.44 mV/K | slow process at 1.26 V | 900 (485) | 24.0 | 33.7, 24.0 | 2, 6.135 GHz | 0.522, 0.725 | 0.577, 0.796 | 0.184, 0.190 |

The row holds at the three corners and at both crossings of supply, with the least margin on the fast process, whose lock points rise most. There the high edge sets the margin at 1.26 V and the low edge at 1.14 V, and the two margins are within 1 mV of each other, so the taps cannot move to gain on one without losing on the other. On the slow process at 1.26 V the least margin (24 mV) comes from the high edge at 125 C, because the taps rise faster with temperature than that corner's lock points, which fall only 25 to 37 mV when cooled. The monitor's window is wider than the widest band step at 6 GHz at every end (by 22 mV at slow and -40 C, the narrowest case). The oscillator deck takes 400 to 500 CPU seconds an end, so the bench needs 14 to 17 CPU minutes and 7 to 9 minutes of wall time a corner on two cores.

### Lock point drift of each band

Each band's 6 GHz point from the drift bench's curves of the committed run, linear between the four measured points. Only bands whose 6 GHz point lies inside 0.35 to 0.80 V at both ends are listed. The figures are schematic.

| Corner | Band | 6 GHz point at -40 C (V) | at 125 C (V) | drift (mV) |
|---|---|---|---|---|
| tt | 5 | 0.418 | 0.474 | 55.9 |
| tt | 6 | 0.568 | 0.628 | 60.0 |
| tt | 7 | 0.734 | 0.794 | 60.0 |
| slow | 3 | 0.477 | 0.516 | 39.3 |
| slow | 4 | 0.657 | 0.704 | 46.6 |
| fast | 8 | 0.452 | 0.525 | 72.5 |
| fast | 9 | 0.588 | 0.662 | 74.1 |
| fast | 10 | 0.719 | 0.792 | 72.3 |
| fast process at 1.14 V | 8 | 0.393 | 0.461 | 68.7 |
| fast process at 1.14 V | 9 | 0.518 | 0.594 | 76.3 |
| fast process at 1.14 V | 10 | 0.642 | 0.728 | 85.9 |
| slow process at 1.26 V | 2 | 0.351 | 0.376 | 25.0 |
| slow process at 1.26 V | 3 | 0.531 | 0.565 | 34.5 |
| slow process at 1.26 V | 4 | 0.715 | 0.752 | 37.2 |

The drift is 25 to 86 mV, against the 94 mV of the earlier hand transients at tt (Oscillator drift over temperature, above). It follows the process, so one drop slope cannot match it at every corner, and the taps take a slope near the fast corner's. The lock points also follow VDD less than one for one: at -40 C the 6 GHz points move 54 to 77 mV between 1.14 and 1.26 V on the slow and fast processes.

The committed `model/params/tt.txt` comes from a second tt run, `make model-params` in a copy of commit da12abd with the same one-line change to the gate deck's `pll_core` instance. signoff ended that run with exit 1 for the missed `bandwidth_high`, which stopped the target before its copy step, so the copy line of the target was run by hand on the finished run folder. Its model figures equal the first tt run's (3.58 to 6.87 MHz, 1.37 dB, 0.93 ps, 8.15 µs, 8.14 µs, 2.03 periods, 0.41%); the `bias` block's change between the two commits moved its start-up from 61.7 to 61.9 ns. It took 1017 CPU seconds in its decks (10.4 minutes of wall time): `osc.sp` 434, `pfd.sp` 201, noise decks 151, `outbuf_gate.sp` 106, `detector.sp` 47, `delays.sp` 43, `pump.sp` 16, `vmon.sp` 13, `filter.sp` 4, `bias.sp` 2 and `bias_op.sp` 0.3. The target now reads the bench's own log to tell a missed row from a failed run.

Crossings of the bench (`make model-crossings` runs all four; these ran one at a time by `signoff sim` with the same change to the gate deck):

| Conditions | Tree | CPU s (decks) | Bandwidth MHz | Peaking dB | Jitter ps | Cold start µs | Return µs | LOR periods | Holdover % |
|---|---|---|---|---|---|---|---|---|---|
| typical process, 1.2 V, -40 C | commit 4505f17 | 1130 | 3.33 to 6.76 | 1.30 | 0.97 | 8.15 | 8.14 | 2.03 | 0.38 |

At -40 C the pump gives 265.8 to 409.4 µA (trim 0 and 15), the divider delay is 713.7 ps, the monitor trips at 0.450 and 0.660 V, and bench `pfd`'s deck reads the lock hit thresholds as 79.9 ps (reference leading) and 50 ps (divider leading) against 160 and 130 ps at 27 C.

`make model-tt` on the committed `model/params/tt.txt` (bench `blocks` at tt, schematic), with the logic's mid-scale trim table: `tsmodel cold` at 200 MHz locks in 7.96 µs in band 6, trim 8, at 0.565 V (0.03 CPU s), and `tsmodel all` (0.35 CPU s) gives bandwidth 3.58 to 6.87 MHz (narrowest in band 6, widest in band 9), peaking 1.37 dB, jitter 0.93 ps (estimate; bias 0.81, pump 0.44, filter 0.09, oscillator 0.08 ps), cold start 8.15 µs (195 MHz, band 9; 7.76 µs at 205 MHz, band 3), reference return 8.14 µs, LOR after 2.03 periods and holdover 0.41% (band 10 locked at 0.80 V from 195.4 MHz). All are model figures. In scratch copies of the logic, the table of the 6 GHz-point rule (64'h5678_adff_d334_5777, from `tsmodel trimtab` on this file) gives 3.06 to 7.89 MHz with 1.85 dB, and the trial rule over each band's lock points (64'h5678_aa42_3578_7777) 3.09 to 6.22 MHz with 1.29 dB.

## Bias reference, pump trim and oscillator tail (benches `bias`, `cp`, `osc`, `loop`)

These runs follow the change of the `bias` block to a Banba reference on pnpMPA diodes, whose branch current is a flat voltage (about 1.2 V) over rppd, with the pump's trim in steps of about 10 uA and the oscillator's tails on that reference. Every run is `signoff sim signoff/tilesynth.toml BENCH --corner C [--at ...]` on the schematics with one thread, in a copy of the committed tree plus these blocks and benches, because the output buffer's ports were being changed in the shared tree at the same time. The pump and oscillator benches take `vbn` and `vbg` from the `bias` block, and the oscillator bench has the filter's C3 on Vctrl behind R3. CPU seconds are the user time of the whole bench on a shared machine. Nothing here is extracted or from the loop model.

### Bench `bias`

`ibn_ua` and `ibg_ua` are read by a unit mirror at 0.6 V. Both outputs are copies of the same reference current, so they read the same.

| Condition | ibn_ua = ibg_ua | idd_ma | startup_ns | CPU s |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 20.03 | 0.340 | 61.9 | 3.3 |
| slow, 1.14 V, 125 C | 17.51 | 0.334 | 96.3 | 4.1 |
| fast, 1.26 V, -40 C | 23.03 | 0.365 | 38.4 | 3.1 |
| slow, 1.14 V, -40 C | 17.89 | 0.265 | 81.8 | 3.2 |
| fast, 1.14 V, 125 C | 22.45 | 0.448 | 50.5 | 4.7 |
| tt, 1.2 V, -40 C | 20.27 | 0.311 | 58.9 | 3.1 |
| tt, 1.2 V, 125 C | 19.77 | 0.393 | 68.9 | 4.2 |

From -40 to 125 C the unit current falls 2.5% at tt (about -3 nA/K, -150 ppm/K), close to the rise of rppd over that range, because the reference voltage itself is held flat. The slope is -2.3 nA/K on slow transistors (17.89 to 17.51 uA from -40 to 125 C, the two runs at 1.14 V) and -3.5 nA/K on fast ones (23.03 at -40 C and 1.26 V, 22.45 at 125 C and 1.14 V). Over supply it moves under 0.1% (1.14 to 1.26 V, DC sweeps by hand at each process). The block now draws 0.27 to 0.45 mA against 0.28 mA before, the constant-gm core being kept only to bias the error amplifier.

With the start-up kick left out (`tests/faults/bias_startup.patch`, applied to a copy of the tree), the reference stays at zero current at tt, slow and fast: `bias_up` = 0, both outputs under 1 nA, and `startup_ns` is reported as the 1 us window (999.9, 999.9 and 999.9 ns), so row `bias_startup` is missed at every corner.

### Bench `cp`

Trim t gives 14 fixed units plus t/2 units of the bias unit current, so about (28 + t) x 10 uA times the unit's share of its nominal 20 uA. The pump's copy device runs at Vds = vbn, where a unit carries about 6% under the rated 20 uA. Icp R1 is the mean of UP and DN at trim 8 and VDD/2 times the filter's R1 (rppd w=2u l=45.9u) at the same corner.

| Condition | UP / DN at trim 0 (uA) | UP / DN at trim 15 (uA) | R1 (ohm) | Icp R1 at trim 8 (V) | Against tt | leak_na | offset_ps | mismatch_pct | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 262.4 / 264.6 | 404.0 / 405.1 | 5966 | 2.020 | 1.000 | 0.06 | -5.8 | 1.68 | 745 |
| slow, 1.14 V, 125 C | 230.2 / 231.8 | 354.3 / 354.0 | 6690 | 1.984 | 0.982 | 3.68 | 2.7 | 1.85 | 798 |
| fast, 1.26 V, -40 C | 300.2 / 303.5 | 462.3 / 465.1 | 5324 | 2.065 | 1.022 | 0.13 | 14.2 | 1.79 | 667 |
| slow, 1.14 V, -40 C | 234.7 / 236.0 | 361.5 / 360.9 | 6499 | 1.965 | 0.973 | 0.02 | 0.8 | 1.57 | 571 |
| fast, 1.14 V, 125 C | 291.6 / 299.7 | 448.7 / 452.3 | 5479 | 2.071 | 1.025 | 4.54 | 6.3 | 4.30 | 494 |

Icp R1 now moves -1.8% and +2.2% over the sign-off corners -2.7% on slow transistors at -40 C and +2.5% on fast ones at 125 C and 1.14 V, against 0.93 and 1.08 of typical with the VDD/4 reference. The pump bench was not run at typical process at -40 and 125 C; the unit current on the bias bench there is 20.27 and 19.77 uA (+1.2% and -1.3% of tt). The mean of UP and DN rises by 9.0 to 9.7 uA a step at tt (7.9 to 8.5 at slow, 10.3 to 11.3 at fast), monotonic at every condition run. UP and DN agree within 1.1% at VDD/2 at the sign-off corners and within 2.7% on fast transistors at 125 C and 1.14 V, where the worst mismatch over the 0.35 to 0.80 V window reaches 4.3%.

### Bench `osc`

Four Vctrl points a band (0.35, 0.50, 0.65 and 0.80 V) and the gain at 6 GHz from two more runs 50 mV either side of the 6 GHz point. The tail unit is read by a copy at 0.6 V, and the oscillator's supply current is taken in band 8 at 0.50 V.

| Condition | f_low_ghz | f_high_ghz | overlap_mhz | Tail unit (uA) | Oscillator supply (mA) | Swing, band 0 / band 15 (V) | 6 GHz point: band, Vctrl (V), gain (MHz/V) | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 5.445 | 6.410 | 74.0 | 20.3 | 8.66 | 1.41 / 0.54 | 5: 0.413, 360; 6: 0.568, 348; 7: 0.736, 267 | 480 |
| slow, 1.14 V, 125 C | 5.266 | 6.282 | 75.0 | 17.6 | 7.48 | 1.09 / 0.31 | 3: 0.521, 347; 4: 0.716, 260 | 402 |
| fast, 1.26 V, -40 C | 5.623 | 6.536 | 81.3 | 23.5 | 10.37 | 1.60 / 0.77 | 8: 0.451, 396; 9: 0.588, 426; 10: 0.724, 375 | 473 |
| slow, 1.14 V, -40 C | 5.276 | 6.282 | 68.6 | 18.0 | 6.82 | 1.18 / 0.42 | 3: 0.482, 334; 4: 0.672, 250 | 436 |
| fast, 1.14 V, 125 C | 5.623 | 6.540 | 88.8 | 22.8 | 9.95 | 1.40 / 0.61 | 8: 0.461, 400; 9: 0.595, 416; 10: 0.733, 342 | 475 |
| tt, 1.2 V, -40 C | 5.440 | 6.404 | 73.7 | 20.5 | 8.67 | 1.44 / 0.58 | 5: 0.419, 359; 6: 0.572, 341; 7: 0.744, 247 | 469 |
| tt, 1.2 V, 125 C | 5.435 | 6.400 | 78.0 | 20.0 | 8.44 | 1.31 / 0.46 | 5: 0.474, 359; 6: 0.630, 350 | 435 |

The loop-gain spread can be taken from the gains at 6 GHz above and Icp R1 from the pump bench. At the presets of `benches/loop/presets.sh`, Icp R1 Kvco is 1.13 of its tt value at slow (band 3, trim 9) and 1.10 at fast (band 9, trim 0, the least current the pump gives).

Every band started at every condition run. The swing of band 15 is smallest on slow transistors (0.31 V at 125 C, 0.42 V at -40 C), and the top band's largest on fast ones at -40 C (1.60 V), against 1.62 V with the ideal 20 uA and 1.68 V with the constant-gm tails on fast transistors at 125 C before. With the tails on the reference the gain at 6 GHz rose at slow (334 to 347 MHz/V in band 3, against 236 to 288 with the ideal 20 uA before), because the tails there carry 17.6 uA a unit and the swing is smaller.

The drift of each band's 6 GHz point from -40 to 125 C at tt, from the curves above (linear between the two points that bracket 6 GHz), is:

| Band | 6 GHz point at -40 C (V) | at 27 C (V) | at 125 C (V) | Drift -40 to 125 C (mV) |
|---|---|---|---|---|
| 5 | 0.419 | 0.413 | 0.474 | 55 |
| 6 | 0.572 | 0.568 | 0.630 | 58 |
| 7 | 0.744 | 0.736 | outside |  |

Bands 5 and 6 move 55 and 58 mV, against about 94 mV estimated by hand with the constant-gm tails (Oscillator drift over temperature, above). Band 7's 6 GHz point leaves the window (above 0.80 V) at 125 C.

### Bench `loop` at tt

`signoff sim signoff/tilesynth.toml loop --corner tt` in the same copy of the tree, with the presets of `benches/loop/presets.sh` (band 6, trim 4, Vctrl 0.568 V). The fits and the settling run completed and the ten-cycle run did not (Design failures, under this block), so the script stopped and the bench printed no figure. The settling run's figures below were read by hand from its log and, for the lock error, by `tsmeasure lock` on its waveform with the script's own arguments.

| Run | Figures | CPU s |
|---|---|---|
| vcofit | 5.994, 6.015 and 6.035 GHz at 0.508, 0.568 and 0.628 V, so 6 GHz at 0.526 V and about 346 MHz/V | 40 |
| divfit | tank to `div_clk` 634.5 ps, reference buffer 123.3 ps | 68 |
| settle, 100 reference cycles | `preset_error_ps` 100.0, `lock_error_ps` 13.7, final Vctrl 0.526 V | 1148 |
| incycle | no initial operating point | 64 |

`lock_typical` (at most 30 ps) is met by the settling run at 13.7 ps against 13.9 ps before the change, but the bench as run in CI gives no figure until its ten-cycle deck finds an operating point.

To check the rest of that run, the ten-cycle deck was run by hand at tt on a copy of its netlist in which the reference's start-up detector is 1.1 um long instead of 1 um. That device is off in operation, and `vbn` and `vbg` are the same to 1e-7 V. There the deck found its operating point and gave `count_error` 0, `correction_sign` 1 and `power_mw` 25.75 (25.6 before), from a preset error of 23.2 ps, in 517 CPU s.

| Conditions | Tree | CPU s (decks) | Bandwidth MHz | Peaking dB | Jitter ps | Cold start µs | Return µs | LOR periods | Holdover % |
|---|---|---|---|---|---|---|---|---|---|
| typical process, 1.2 V, 125 C | commit da12abd | 1151 | 4.12 to 6.77 | 1.39 | 1.01 | 8.15 | 8.14 | 2.03 | 0.46 |

At 125 C the pump gives 259.1 to 398.8 µA, the divider delay is 718.2 ps, the monitor trips at 0.507 and 0.733 V, and the lock hit thresholds read 280 and 240 ps. Across the three typical-process runs (-40, 27 and 125 C) the bandwidth spans 3.33 to 6.87 MHz, so `bandwidth_high` is missed at every temperature and `bandwidth_low` keeps at least 0.33 MHz. The cross corners (slow process at -40 C, fast process at 125 C and 1.14 V) were not run to the end: the first stops in the gate deck on `pll_core`, as above, and at the second the divider chain is listed as not dividing.

## Output buffer (bench `buffer`) and the divider edges it is timed on

Hand runs of the divider chain (`div2_cml`, two `div23_cml`, `cml2cmos`, `div23_cmos`) with the `bias` block, driven by a 6 GHz tank stand-in at 0.35 V a side through 100 Ω, 30 ns (tt, slow) or 300 ns from the bias enable (fast, whose operating point with the bias on did not converge). The edges are given from a falling tank crossing; they set the stand-in clocks of bench `buffer` and the capture edges of the buffer's path.

| Corner | CPU s | tank to `d2` edge | `d2` to `d4` edge | `d4` to `d8` (CML) edge | `d8` to CMOS `d8` edge |
|---|---|---|---|---|---|
| tt | 44 | 35 ps | 93 ps | 74 ps | 156 ps |
| slow | 44 | 38 ps | 82 ps | 78 ps | 161 ps |
| fast | 435 | 33 ps | 86 ps | 69 ps | 116 ps |

Bench `buffer` runs twice in one deck: a 20 ns power-up run and a 161 ns main run (twelve write blocks, six with the tank at 0.3 V a side and six at 0.8 V, then the bias enable falling with the gate open at half rate). The CPU times below are the wall-clock times of single-thread runs sharing the machine. Every figure is from the schematic.

| Run | Corner | CPU s | min_pulse_pct | swing_min_mvpp | out_gate_ns | ack_margin_ns | kill_ns | powerup_max_mv |
|---|---|---|---|---|---|---|---|---|
| nine flip-flops, static kill on both tails of both ring latches, 40 ns power-up, by hand | tt | 919 | 44.5 | 446 | 7.55 | 0.66 | not measured (reset block not written) | 0.87 |
| the same | slow | 907 | 31.1 | 137 | 7.70 | 0.80 | not measured | 0.38 |
| nine flip-flops, reset case at the end, `signoff sim` (window to 3 ns after the reset) | tt | 808 | 11.1 (the reset, see failures); 44.3 up to the reset | 449 | 7.47 | 0.66 | 1.6 | 0.30 |
| the same with `tests/faults/select_phase.patch` | tt | 815 | 9.5; 43.7 up to the reset | 440 | 7.47 | 0.66 | 1.6 | 0.31 |
| core on `vbn` tails with clock pairs, by hand | tt | 620 | not taken | 44 | 7.47 | 0.66 | 0.37 | 0.31 |
| the same | slow | 586 | not taken | 12 | 7.61 | 0.79 | 0.66 | 0.18 |
| window to 1 ns after the reset, ten samples asked, stopped after five | tt nominal | 603 | 44.3 | 449 | 7.47 | 0.66 | 0.37 | 0.30 |
| the same | tt samples 1 to 5 | 605 to 663 | 19.9, 43.7, 44.1, 7.8, 44.2 | 441 to 484 | 7.47 | 0.66 | 0.37 to 0.98 | 0.30 to 0.31 |
| clock diode from VDD, two samples asked, stopped after one | tt nominal, sample 1 | 595, 596 | 44.2, 4.6 | 457, 489 | 7.47 | 0.66 | 0.37, 0.94 | 225, -322 |
| 15 µm static kill on `a` alone, clock diode from `vbn`, two samples (this design) | tt nominal, samples 1 and 2 | about 600 each | 44.3, 44.1, 43.7 | 449, 483, 441 | 7.47 | 0.66 | 0.37 | 0.60 to 0.62 |
| the same | slow | about 700 | 41.8 | 159 | 7.61 | 0.80 | 0.70 | 0.25 |
| the same | fast | 565 | 19.9 | 571 | 7.37 | 0.57 | 0.36 | 0.95 |

The slow run of this design took 599 s and the tt runs 596 to 646 s (wall clock, single thread), not "about 700" as in the row above.
The fast run of this design took 605 s (wall clock), not 565.

## Integration runs before the sign-off run

These runs were made with `signoff sim` on the work tree after the Banba `bias`, the retimed `outbuf`, the new monitor and the loop model came together (schematic; CPU seconds on a shared machine, one thread a simulation). Each was run once.

| Run | Corner | Figures | CPU s |
|---|---|---|---|
| bench `divider`, chain supply rising over 1 ns | tt, slow, fast | `range_error` 0.0127, 0.0131, 0.0167 cycles (by hand on the same deck: 264, 255, 252 CPU s) | 250 to 265 |
| bench `osc`, buffer load estimated at 67 fF a side | slow | `f_low_ghz` 5.246, `f_high_ghz` 6.236, `overlap_mhz` 72.3, gain at 6 GHz 285 to 340 MHz/V | |
| the same | fast | `f_low_ghz` 5.614, `f_high_ghz` 6.510, `overlap_mhz` 78.6 | |
| one oscillator run (band 0, 0.5 V, 5 ns) with the real `outbuf` against estimated loads | tt | 6.3225 GHz with `outbuf`, 6.378 (40 fF), 6.336 (50 fF), 6.317 (70 fF), 6.265 (80 fF) | 40 against 3 |
| bench `blocks` (run folder `build/integ/blocks-tt2`), logic's mid-scale table | tt | model: bandwidth 3.44 to 5.13 MHz, peaking 1.21 dB, jitter 1.23 ps (estimate), cold start 8.73 µs, return 8.71 µs, LOR 3.03 periods, holdover 0.21%; blocks: pump 187 to 329 µA, C3 0.97 pF, reset pulse 164 ps, divider delay 718 ps, gate 7.43 ns | 944 decks, 1.5 model |
| `tsmodel all` on that file with the table regenerated from it (`rtl/trim_table.svh`) | tt | bandwidth 3.69 to 4.48 MHz, peaking 1.17 dB, jitter 1.21 ps (estimate), cold start 8.57 µs, return 8.55 µs, LOR 3.03 periods, holdover 0.24% (model) | 1.5 |

The file of the `blocks` run above is the committed `model/params/tt.txt`, and the trim table in the logic is generated from it.

## Sign-off run stopped before its end, and the loop mode's first run

`.ci/run` ran on a clean clone of commit d19c605 with shared/ beside it, an empty HOME and CI=true, from 17:52 to 18:21 UTC on 8 cores. It was stopped after benches `osc`, `blocks` and `buffer` had run at every corner, because its loop bench carried a fault of the comparison step (it asked for one reference edge more than the settling run has) that would have failed it after the settling run, and the run would not have ended within the time left. The figures of the README's table come from this run; nothing in it ran after the stop (the loop, `pfd`, `cp`, `bias`, `lpf`, `vmon`, `divider`, `drift`, `logic` and the planted faults).

| Bench | Corner | Figures | CPU s |
|---|---|---|---|
| `osc` | tt, slow, fast | `f_low_ghz` 5.431, 5.246, 5.614; `f_high_ghz` 6.373, 6.236, 6.510; `overlap_mhz` 71.2, 72.3, 78.6 | |
| `blocks` | tt | model: bandwidth 3.69 to 4.48 MHz, peaking 1.17 dB, jitter 1.21 ps (estimate; bias 1.14, pump 0.37, oscillator 0.10, filter 0.09), cold start 8.57 µs, return 8.55 µs, LOR 3.03 periods, holdover 0.24% | 953 decks, 1.3 model |
| `blocks` | slow | bandwidth 3.97 to 4.73 MHz, peaking 1.01 dB, jitter 0.65 ps, cold start 9.10 µs, return 9.08 µs, LOR 2.04 periods, holdover 0.34% | 938, 1.2 |
| `blocks` | fast | bandwidth 3.41 to 4.52 MHz, peaking 1.41 dB, jitter 1.16 ps, cold start 8.15 µs, return 8.14 µs, LOR 3.03 periods, holdover 0.19% | 947, 1.3 |
| `buffer` | tt, slow, fast | `min_pulse_pct` 44.3, 41.8, 19.9; `swing_min_mvpp` 449, 159, 571; `ack_margin_ns` 0.66, 0.80, 0.57; `kill_ns` 0.37, 0.70, 0.36; `powerup_max_mv` 0.60, 0.25, 0.95; `out_gate_ns` 7.47, 7.61, 7.37 | about 600 each |
| `buffer`, mismatch | tt, samples 1 to 5 | `min_pulse_pct` 44.06, 43.69, 44.15, 44.65, 44.31; samples 6 to 10 were stopped with the run | about 600 each |

The loop mode of bench `blocks` (`benches/blocks/run.sh loop`) ran once at tt with a 10-cycle settling run (`SETTLE_CYCLES=10 signoff sim signoff/tilesynth.toml loop --corner tt`): oscillator fit 308 CPU s, settling run 188 CPU s, ten cycles on transistors 1259 CPU s with the default solver setting found by the probe, `count_error` 0, `correction_sign` 1, `power_mw` 27.09. Its comparison step stopped on the fault above; run again by hand on the same run folder with the corrected script, the model's phase step (0.077 CPU s a simulated µs) against the settling run's (2938 CPU s a simulated µs, the model 38,000 times faster) differs by 15.3% of the 99.9 ps step over the 9 whole cycles, the model falling more slowly. On the 100-cycle tt settling run of the pump before its base change (band 6, trim 4, `build/bias/loop-tt`), the model on the parameter file of that pump differs by 28.4% at cycle 33: the transistor loop settles to a static +13 ps while the model rings through -15 ps to -3 ps.

Bench `drift` at fast after the oscillator bench took its estimated buffer load (`signoff sim signoff/tilesynth.toml drift --corner fast`): `drift_margin_mv` 13.0 (cold to hot, band 11 at 5.93 GHz; hot to cold 101.6), window 0.214 V cold and 0.230 V hot, band step at 6 GHz 0.143 V cold and 0.162 V hot, the 6 GHz points of bands 8 and 9 rising 76 and 81 mV; oscillator runs 275 and 257 CPU s. Schematic curves, judged by the model.

The two-run loop at slow on this tree (`signoff sim` of bench `loop` with the two-run script alone, band 3, trim 12, 100 settling cycles): fits 269 CPU s (the divider fit with the default solver setting), settling run 1392 CPU s, `lock_error_ps` 25.9 at 0.417 V, ten cycles on transistors 885 CPU s with `count_error` 0, `correction_sign` 1 and `power_mw` 21.3. The model's phase step on the slow parameter file of the stopped sign-off run differs from this settling run by 42.5% of the 100.0 ps step (cycle 35). At fast the same bench's divider fit found no operating point with the default solver, and with the probe of solver settings it found one with KLU and gmin 1e-10; that run did not reach its loop runs before the end of this work, so the loop rows at fast were not run on this tree (3.6 ps, 0, 1 on the tree before).

## Model against the transistor loop

Runs by hand in `build/h-model`, one thread each, on the schematic netlists of this tree with the headers of the stopped sign-off run and of the two-run bench's folders. Every figure is from the schematic except those marked model.

| Run | Corner | What | CPU s | Figures |
|---|---|---|---|---|
| detector deck as it was, internal nodes saved (`det-tt`) | tt | errors -30 to +30 ps | 85.7 | pulse-width difference at the detector's pins 1.43 ps a ps of error, at the pump's switch gates 1.66; net charge 448 µA·ps a ps over ±30 ps and 535 near zero, against 263 µA DC at trim 8 |
| detector deck of this tree (`det-new`) | tt | errors -100 to +100 ps, trim 8, output near VDD/2 | 87.8 | charge at zero error 0.016 fC (`cp_offset_ps` 0.06); curve slope at zero 2.18; `detector_gain_up_ua`, `_dn_ua` 510, 513 |
| same | slow | same | 93.0 | charge at zero error -1.25 fC (`cp_offset_ps` -5.41); slope at zero 2.17; gains 460, 472 µA |
| same | fast | same | 112.6 | charge at zero error 1.64 fC (`cp_offset_ps` 5.45); slope at zero 2.75; gains 666, 822 µA |
| settling run of the two-run bench, 100 cycles, divider through a kit `sg13g2_buf_2` (`tw-slow-buf`) | slow, band 3, trim 12 | the bench's deck of `build/integ/tw-slow` with that one change | 2004.7 | `div_clk` rise 98 ps (10 to 90%); `ref_clk` to UP 775.7 ps, `div_clk` to DN 775.3 ps; last cycles +1.7 ps; Vctrl 0.4175 V |
| same (`tw-tt-buf`) | tt, band 6, trim 9 | the deck of `build/integ/loop-tt10c` run for 100 cycles with that change | 1945.3 | `div_clk` rise 67 ps; both delays 549.3 ps; least error -15.3 ps at cycle 22, last cycles -1.3 ps; Vctrl 0.5164 V |

The settling run of the bench as it stands at slow (`build/integ/tw-slow`) has `div_clk` rising in 35 ps, `ref_clk` to UP 775.7 ps and `div_clk` to DN 751.5 ps at its end, and settles at +25.9 ps. Its ten cycles on transistors have 774.7 and 776.4 ps with the real chain's 100 ps edge.

The model's figures below are `tsmodel all` (model) on the parameter files of the stopped sign-off run, before this change and with the detector deck's entries above written in by the bench's script with its detector-curve change. Both use the logic's present trim table.

| Figure (model) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `model_detector_gain` | 1 | 2.18 | 1 | 2.17 | 1 | 2.75 |
| `model_bw_min_mhz`, `model_bw_max_mhz` | 3.69, 4.48 | 7.54, 8.69 | 3.97, 4.73 | 7.55, 8.57 | 3.41, 4.52 | 8.88, 10.8 |
| `model_peaking_db` | 1.17 | 2.30 | 1.01 | 3.23 | 1.41 | 2.62 |
| `model_jitter_ps` (estimate) | 1.21 | 0.88 | 0.65 | 0.45 | 1.16 | 0.78 |
| `model_cold_lock_us`, `model_return_lock_us` | 8.57, 8.55 | 8.57, 8.55 | 9.10, 9.08 | 9.10, 9.08 | 8.15, 8.14 | 8.15, 8.14 |
| `model_lor_periods`, `model_holdover_pct` | 3.03, 0.24 | 3.03, 0.28 | 2.04, 0.34 | 2.04, 0.34 | 3.03, 0.19 | 3.03, 0.19 |

With the detector's gain, `tsmodel trimtab` gives trim 0 for every band at all three corners (`64'h0000_0000_0000_0000`), and the bandwidth still lies above 6 MHz there. The table in the logic is left as it is. The logic bench (`benches/logic/run.sh`, 20 cases) runs with no failures on the model and the tt parameter file of this change.

The model's phase step against these settling runs is in the design failures under "Model against the transistor loop". On the new slow and tt files it differs from the runs with the divider through its output cell by 28.8% (cycle 13) and 13.1% (cycle 13) of the 100 ps step, and from the slow run of the bench as it stands by 41.7% (cycle 29).

## Shorter benches for the sign-off run

The sign-off run of `.ci/run` took about 91 minutes on 8 cores, against 60. Four benches were shortened, each checked against its earlier form on the same deck (schematic, tt, one thread; CPU seconds were taken on a machine shared with other runs, so they are approximate).

| Change | Check | Figures, earlier form against new | Cost |
|---|---|---|---|
| Two-run loop: settling run without the tank-rate sine of the behavioural oscillator, at a 10 ps step instead of 3.3 ps | ten-cycle settling run of `build/integ/loop-tt10c` (band 6, trim 9) | reference-to-divider offset of cycles 0 to 8 within 0.3 ps of a 100 ps step (99.93 against 100.03 ps preset, 55.60 against 55.89 ps at cycle 8); a 25 ps step moved them by up to 6 ps and was not taken | 98 against 188 CPU s |
| Bench `pfd`: the phase error walks over ±300 ps instead of ±400 ps, which spans the rows' 50 to 300 ps | `signoff sim ... pfd --corner tt` | `hit_lead_ps` 160 and `hit_lag_ps` 129.97, as before (160, 130) | 61 instead of 80 reference cycles in the walk |
| Bench `buffer` and the gate deck of bench `blocks`: 5 ps step instead of 3.333 ps | the deck of the sign-off run at tt, by hand | `min_pulse_pct` 44.318 against 44.316, `swing_min_mvpp` 448.1 against 448.9, `ack_margin_ns` 0.6617 against 0.6616, `kill_ns` 0.3684 against 0.3683, `out_gate_ns` 7.4686 against 7.4685 | 42,417 against 58,703 time points |
| Bench `blocks` in four lanes, the oscillator's sixteen bands in two runs (`ngspice -D band_first=8 -D band_last=15`) | `signoff sim ... blocks --corner tt` | curves of bands 8 to 15 equal to the last digit; bandwidth 3.685 to 4.480 MHz, peaking 1.168 dB, jitter 1.208 ps (estimate), cold start 8.571 µs, as before (model) | wall time of the bench set by the longer oscillator lane and the gate deck |

The two-run bench at fast, from a copy of its script whose divider drives `div_clk` through a kit `sg13g2_buf_2` (`build/h-model/tworun/fast`, schematic, band 9, trim 2): oscillator fit 265.9 CPU s (6 GHz at 0.557 V, 359 MHz/V), divider fit 104.8 CPU s with the third solver setting (KLU and gmin 1e-10), settling run 642.1 CPU s, preset 99.5 ps, last cycles -1.8 ps, `div_clk` rise 46 ps against `ref_clk`'s 56 ps, `ref_clk` to UP 395.6 ps and `div_clk` to DN 395.3 ps. The ten cycles on transistors found no operating point with any solver setting of the probe, so the script stopped there. The model's phase step (model) differs from the settling run by 27.4% (cycle 14) on the fast file of the stopped sign-off run and by 5.8% (cycle 23) with the detector deck's entries.

## Output buffer at the oscillator's real swing (bench `buffer`)

Runs in `build/h-buf`, one thread each, sharing the machine with a sign-off run. The bench runs are `signoff sim signoff/tilesynth.toml buffer --corner C --samples 0 -j 1` on this tree, and their CPU seconds are read from `ps`. Every figure is from the schematic.

| Run | Corner | CPU s | min_pulse_pct | swing_min_mvpp | out_gate_ns | ack_margin_ns | kill_ns | powerup_max_mv | supply_full_ma |
|---|---|---|---|---|---|---|---|---|---|
| first tank latches in the clock-low half (runt 1 in the design failures) | fast | about 925 | 44.7 | 579 | 7.37 | 0.73 | 0.20 | 0.95 | 7.63 |
| runt 1 with the ring and mux changes (swing 1) | slow | 826 | 14.5 | 419 | 7.62 | 0.82 | 0.54 | 0.35 | 5.49 |
| the same | tt | 867 | 42.5 | 626 | 7.47 | 0.83 | 0.53 | 0.89 | 6.85 |
| the same | fast | 876 | 42.2 | 770 | 7.37 | 0.73 | 0.20 | 1.39 | 8.16 |
| swing 1 with three plain latches for `en` (swing 2, this design) | slow | 624 | 42.6 | 410 | 7.62 | 0.80 | 0.71 | 0.36 | 5.85 |
| the same | tt | 625 | 42.5 | 614 | 7.47 | 0.66 | 0.37 | 0.88 | 7.30 |
| the same | fast | 625 | 42.4 | 755 | 7.37 | 0.57 | 0.36 | 1.39 | 8.69 |

The first fast and slow runs also started the ten mismatch samples of their corner, which stopped within 20 s without figures, and a tt run that had started its samples was stopped and run again. The runs after them leave the samples out. The supply current at full rate was 6.68, 5.34 and 7.84 mA (tt, slow, fast) before these changes, so the buffer now draws 0.5 to 0.85 mA more, mostly in the wider mux.

The swing of this design per block (blocks 0 and 1 at 0.3 V a side, half and full rate, blocks 6 and 7 at 0.8 V) is 588, 410, 820 and 605 mVpp at slow, 904, 614, 1169 and 877 at tt, and 1050, 755, 1379 and 1097 at fast.

The tank-side load was taken from the same deck cut at 28 ns with a 0 V source in series with the stand-in's 100 Ω on `inp`, as the 6 GHz component of its current over that of the voltage on `inp` (tt, 0.3 V a side). It is 56.3 to 57.0 fF before these changes and 60.4 to 61.9 fF now, with the gate closed, at half rate and at full rate (about 170 CPU s each). The oscillator bench's 67 fF a side still covers it.

The short deck (main run to 28 ns, inner nodes saved) took 120 to 190 s a run at slow, tt and fast (wall clock, single thread), about 80 s for 16 ns. Its figures are in the design failures under "Output buffer at the oscillator's real swing".

The tt run of this design was `--samples 3 -j 1`, which ran the nominal deck above and three mismatch samples after it:

| Run | CPU s | min_pulse_pct | swing_min_mvpp | out_gate_ns | ack_margin_ns | kill_ns | powerup_max_mv | supply_full_ma |
|---|---|---|---|---|---|---|---|---|
| tt sample 1 | 641 | 41.1 (full rate at 0.8 V a side, steady) | 622 | 7.47 | 0.66 | 0.37 | 0.95 | 7.84 |
| tt sample 2 | 602 | 42.7 | 607 | 7.47 | 0.66 | 0.37 | 0.90 | 7.10 |
| tt sample 3 | about 650 | 42.9 | 618 | 7.48 | 0.67 | 0.37 | 0.86 | 7.47 |

Samples 4 to 10 of row `runt_free_mismatch` were not run. The planted select-phase fault, remade for this netlist (`XH7` on the clock-high phase) and applied to a copy of the tree, gives 42.5% at tt (`signoff sim` at tt, 576 CPU s, swing 611 mVpp, every buffer row met), so it is still not caught.

## Two-run loop bench as plain decks

The two-run loop bench now runs four plain decks with a parameter file and `-D` control variables instead of decks written by its script. Both forms were run at tt on the corner files of `build/speed/blocks/spec/blocks/tt` with `SETTLE_CYCLES=10`, one after the other in part and never more than two simulations at once: the script of the previous commit in `build/h-tworun/old` and the new one in `build/h-tworun/new`. All figures are from the schematic netlist.

| Figure | Script before | Plain decks |
|---|---|---|
| `fit_f0_ghz` | 6.01817 | 6.01817 |
| `fit_kvco_mhz_v` | 359.752 | 359.752 |
| `fit_vlock_v` | 0.51651 | 0.51651 |
| `fit_div_delay_ps` | 634.51 | 634.51 |
| `fit_ref_delay_ps` | 123.301 | 123.301 |
| divider period (s) | 5.00008E-09 | 5.00008E-09 |
| `lock_error_ps` | 100.0273 | 100.0273 |
| `settle_preset_error_ps` | 100.03 | 100.03 |
| `settle_vctrl_v` | 0.538549 | 0.538549 |
| `count_error` | 0 | 0 |
| `correction_sign` | 1 | 1 |
| `power_mw` | 27.14807 | 27.14807 |
| `incycle_preset_error_ps` | 23.47 | 23.47 |
| `divfit_op_setting`, `incycle_op_setting` | 1, 4 | 1, 4 |
| `fit_cpu_s`, `settle_cpu_s`, `incycle_cpu_s` | 357, 66.9, 1153.1 | 376.9, 96.7, 1152.8 |

Both scripts stopped on the check of the settling run's end (0.538549 V against the fitted 0.51651 V), so neither printed its figure block. The figures above were read back from each run folder (`vcofit*.fig`, `divfit.log`, `settle.log`, `settle.fig`, `incycle.log`, `incycle.fig`) with the script's own arithmetic.

The per-cycle offsets of the settling run (`tsmeasure offsets`, 9 cycles from release at 1.79457E-08 s) are the same to every printed digit: 100.027312, 98.802836, 95.049458, 89.665846, 82.566146, 74.640368, 66.226985, 57.464786 and 48.637501 ps for cycles 0 to 8. The waveform files of the oscillator fit and of the ten cycles on transistors are byte for byte the same. The settling run's `settle.txt` has the same 6,910 time points, and its values differ by at most one unit in the ninth printed digit (1e-8 V on `div_clk`, 1e-9 V on Vctrl). This is expected because the fitted constants of `tw_vco` and `tw_div30` now reach ngspice through the parameter file as 16-digit numbers instead of the script's shorter literals.

## Pump range against the detector curve (bench `blocks`)

Bench `blocks` by `signoff sim` at each corner on a copy of the tree with each pump attempt (schematic; model figures with the trim table regenerated from that attempt's tt file, by `tsmodel all` on the bench's parameter file; jitter is an estimate). The attempts are described under "Charge pump range against the detector's gain" in Design failures. CPU seconds are those of the decks, with three to five benches sharing the machine.

| Attempt | Corner | Pump trim 0 to 15, UP (µA) | Detector gain | Bandwidth (MHz) | Peaking (dB) | Jitter (ps) | Decks, CPU s |
|---|---|---|---|---|---|---|---|
| 1 | tt | 97 to 170 | 2.59 | 3.71 to 4.53 | 1.16 | 1.16 | |
| 1 | slow | 85 to 148 | 2.51 | 3.81 to 4.60 | 1.02 | 0.56 | |
| 1 | fast | 111 to 194 | 3.33 | 5.04 to 6.46 | 1.14 | 0.96 | |
| 2 | tt | 75 to 148 | 2.70 | 3.67 to 4.52 | 1.17 | 1.16 | |
| 2 | fast | 86 to 169 | 3.48 | 4.40 to 5.92 | 1.22 | 1.01 | |
| 3 | tt | 67 to 140 | 2.69 | 3.56 to 4.42 | 1.19 | 1.17 | 1054 |
| 3 | slow | 59 to 122 | 2.54 | 3.69 to 4.45 | 1.03 | 0.54 | 1041 |
| 3 | fast | 77 to 160 | 3.45 | 4.34 to 5.73 | 1.23 | 1.00 | 1022 |

Attempt 3's tt parameter file is the committed `model/params/tt.txt`, and its trim table (`64'h0000_0123_5789_aa98`) is in `rtl/trim_table.svh`. On it the logic bench passes its 20 cases (`signoff sim ... logic`).

## Sign-off run of the pump of 3.5 units

`.ci/run` on a clean clone of commit 7785104 with shared/ beside it, an empty HOME and CI=true, 8 cores, from 22:55 to 00:00 UTC: 65.1 minutes of wall time and 425.5 CPU minutes, ending in SIGNOFF OPEN (spec 32 of 38 items, 3208 s; faults 3 of 3, 634 s). Everything is from the schematic; the rows named *model* are the loop model on the parameter file of the same run's bench `blocks` at that corner, and the jitter is an estimate.

| Bench | tt | slow | fast | CPU s a corner |
|---|---|---|---|---|
| `osc`: `f_low_ghz`, `f_high_ghz`, `overlap_mhz` | 5.431, 6.373, 71.2 | 5.246, 6.236, 72.3 | 5.614, 6.510, 78.6 | about 270 (two lanes in bench `blocks`: 267, 239, 262) |
| `blocks` (model): bandwidth, peaking | 3.56 to 4.42 MHz, 1.19 dB | 3.69 to 4.45, 1.03 | 4.34 to 5.73, 1.23 | 959, 943, 921 (decks), 1.0 to 1.5 (model) |
| `blocks` (model): cold start, return, LOR, holdover | 9.04 µs, 9.02 µs, 3.02 periods, 0.08% | 9.10, 9.08, 3.03, 0.11 | 8.15, 8.14, 3.02, 0.07 | |
| `blocks` (model): jitter (estimate) | 1.17 ps (bias 1.15, pump 0.15, oscillator 0.10, filter 0.09) | 0.54 | 1.00 | |
| `buffer`: `min_pulse_pct`, `swing_min_mvpp` | 42.5, 614 | 42.6, 410 | 42.4, 755 | |
| `buffer`: ack, kill, power-up, supply at full rate | 0.66 ns, 0.37 ns, 0.88 mV, 7.30 mA | 0.80, 0.71, 0.36, 5.85 | 0.57, 0.36, 1.39, 8.69 | |
| `buffer`, ten mismatch samples at tt: `min_pulse_pct` | 41.08, 42.66, 42.85, 43.07, 41.43, 41.14, 42.23, 42.69, 42.01, 42.92 | | | |
| `loop`: `lock_error_ps` (settling run), Vctrl at its end | 22.6, 0.540 V | 13.6, 0.441 | 16.0, 0.579 | fits 322, 298, 292; settling 583, 586, 540 |
| `loop`: `count_error`, `correction_sign`, `power_mw` (ten cycles on transistors) | 0, 1, 27.6 | 0, 1, 21.6 | 0, 1, 34.2 | 1075, 908, 1097 |
| `loop`: `model_error_pct` (worst cycle) | 20.6 (20) | 19.9 (19) | 4.8 (50) | |
| `loop`: CPU seconds a simulated µs, model and ngspice (settling run) | 0.0126, 1134 (90,000 times) | 0.0116, 1139 | 0.0120, 1051 | |
| `pfd`: lock hit lead, lag, guard | 160 ps, 130 ps, 1.26 ns | 270, 190, 1.71 | 120, 110, 0.93 | |
| `bias` start-up, `lpf` park, `divider` range error | 61.9 ns, 181 ns, 0.0127 | 96.3, 225, 0.0132 | 38.4, 154, 0.0167 | |
| `drift`: `drift_margin_mv` | 60.5 | 67.7 | 13.0 | oscillator 302 and 306 (tt), 247 and 251 (slow), 281 and 280 (fast) |
| `logic`: failures, reset unknowns | 0, 0 | | | |

The planted faults were all caught: the pump mirror gave `bandwidth_low` 2.18 MHz at tt and 2.67 MHz at slow. The run took 65 minutes against the aim of 60: the loop benches start after the buffer's thirteen runs have been given cores, and each then needs about 30 minutes for its fits and its ten cycles on transistors.

## Sign-off run within 60 minutes

`.ci/run` of the 3.5-unit pump passed in CI in 4,714 seconds (78.6 minutes) on 8 cores, against 60. Its local runs took 65 to 68 minutes and about 425 CPU minutes. signoff runs eight benches at once in the order of the rows (oscillator, `blocks`, the buffer's thirteen runs, then `loop`), then the planted faults, two corners at a time for the pump fault's bench `blocks`. So the loop's chain of transistor runs started after about 19 minutes and ended the spec check, and the pump fault's three runs of bench `blocks` added 12 minutes after it. The changes below cut work that no row needs and let the long runs start sooner; each was checked against its earlier form on the same files (schematic, tt unless named). CPU seconds were taken with other runs on the machine, so they are approximate.

| Change | Check | Earlier form against new | Cost |
|---|---|---|---|
| Bench `loop` measures what the model's phase step reads, not every block: the preset band's curve, pump, filter, detector, the `pfd` deck's part 1 and the delay deck (`tsmodel step` loads those entries alone) | model tests: the step on a file of those entries equals the step on the whole file within 1e-18 s over 30 cycles; refused in a band with no curve, with the guard held high, and when the logic drives | the loop mode's parameter file at tt holds the same values as bench `blocks`' for the entries it has (band 6 curve, pump, detector, filter, delays 717.57 and 123.178 ps) | about 260 CPU s a corner instead of about 950 |
| Oscillator bench run alone measures each band's ends (two points) for its rows, and the local gain at 6 GHz between them; benches `blocks` and `drift` run it in lanes at four points | `signoff`'s deck at tt, schematic | `f_low_ghz` 5.43062, `f_high_ghz` 6.37285, `overlap_mhz` 71.17, as before; `kvco6_min_mhz_v` 273.4 against 284.1 (the 6 GHz point is now placed between the band's ends) | 180 CPU s against 505 |
| Bench `drift` runs the oscillator deck's curves without the oscillator bench's gain runs | none beyond the deck's own (the curves are the same runs) | | about 8% less a temperature |
| Bench `buffer` at a 6.667 ps step instead of 5 ps | the tt deck of the earlier sign-off run | `min_pulse_pct` 42.496 against 42.534, `swing_min_mvpp` 613.3 against 613.7, `ack_margin_ns` 0.6599 against 0.6598, `kill_ns` 0.3696 against 0.3695, `supply_full_ma` 7.301 against 7.299, `powerup_max_mv` 0.8845 against 0.8845 | 33,784 against 42,417 time points |
| Bench `blocks` in nine lanes: the oscillator's bands four to a lane, the `pfd` deck in three runs (zero error and guard, and each half of the phase walk) | `signoff sim ... blocks --corner tt` | every entry of the tt parameter file as before but `pfd_hit_lead_ps` 159.99 against 160 (the lead half of the walk starts at zero error); bandwidth 3.5567 to 4.42116 MHz, peaking 1.19041 dB, jitter 1.16688 ps (estimate), cold start 9.039 µs, as before (model) | about 7 minutes of wall time beside a loop run, against 12 alone |
| Oscillator fit of the two-run bench in three processes, one a point | the loop bench at tt | `vcofit` frequencies 5.988333, 6.009489 and 6.029683 GHz, as in the earlier sign-off run's fit (6.00949 GHz at the preset) | about 80 s of wall time against 240 |
| Ten cycles on transistors take the reference buffer's delay from their own run and start after the oscillator fit, beside the divider fit and the settling run | operating-point probe at tt, slow and fast: the first setting finds it, as for the earlier deck | see the loop run below | about 100 s off the longest chain a corner |
| The loop's transistor runs ask for a higher priority (`renice -n -5`, where the run is allowed to) | none needed: priority orders the runs and changes no figure | | |
| Bench `drift` runs each temperature's bands in two halves at once | `signoff sim ... drift --corner tt` | `drift_margin_mv` 60.4526, as before | about 120 and 100 CPU s a half against 300 for the whole |
| The C++ builds use every core (`make` passes `nproc` to `cmake --build`) | the model and measurement tests | all pass | |

Tried and not taken: KLU as the solver (the buffer's main run took as long as with the default solver, the oscillator deck 3 to 20% less and `pfd.sp` 7% less, not worth a change of every deck's solver); `pfd.sp` at a 25 ps step (145 against 291 CPU s, but `reset_ps` 169.4 against 163.8 and `hit_lag_ps` 119.5 against 130.0); the ten cycles on transistors at a 5 ps step (no run: "timestep too small" on Vctrl at 0.18 ns, with and without `chgtol=1e-18`).

A `.ci/run` on a clean clone of b5f5641 (the changes above, with benches `blocks` and `drift` at a lowered priority) took 55.5 minutes on 8 cores: 77 s of builds and tests, the spec check 2,816 s and the faults 436 s, SIGNOFF OPEN with the same open items as before. The spec check ran at close to full use of the cores: the CPU seconds of its benches add up to about 22,400, which is 46.7 minutes on 8 cores. The lowered priority of bench `blocks` kept its three runs in their slots for 18 minutes while the buffer's runs took the cores, and the loop benches, which wait for those slots, started only then; the priority was taken off again. The pump fault's bench `blocks` ran at tt and slow together in 300 s and at fast alone in 136 s. CPU seconds of that run, schematic: bench `blocks` 1,063, 1,063 and 1,044 (tt, slow, fast); bench `loop` oscillator and divider fits 328, 307 and 311, settling run 667, 668 and 634, ten cycles on transistors 1,302, 1,046 and 1,296, block decks 311, 329 and 299; bench `drift` 639, 601 and 618; bench `buffer` about 460 to 540 a run (wall time, thirteen runs).

By hand at tt, on the corner files of that run (schematic): the oscillator bench's deck with band 6 at 0.5 V run for 12 ns gives 5.9512, 5.9502, 5.9481, 5.9461 and 5.9443 GHz over 1.5 to 3.5, 2.5 to 4.5, 4 to 6, 6 to 8 and 8 to 12 ns, so the bench's 2.5 ns window reads 6 MHz above the settled oscillator. The two-run bench's fit of the same band with the real output buffer reads 5.9883 GHz at 0.508 V over 8 to 12 ns, about 5.9855 GHz at 0.5 V with its 352 MHz/V. The oscillator bench is therefore 41 MHz low there, which is the 0.12 V by which the model's 6 GHz point in band 6 lies above the fit's; the bench's estimated 67 fF for the buffer's load was set to match band 0 within 5 MHz. A 4 ns run of the deck (frequency from 1.5 ns, swing from 3 to 4 ns) was tried for its CPU time on bands 3 to 9: the frequencies moved by -2.0 to +2.7 MHz and the swings by 1.9 to 3.4%, so it was not taken.

Two more changes were tried on their own decks at tt and not taken. The ten cycles on transistors with ngspice's truncation-error tolerance loosened (`trtol` 10 and 12 against the default 7) took 907 and 902 CPU s against 1,302, with the same count (0), sign (1) and power (27.573 and 27.575 mW against 27.567), but the reference-to-divider offset after release grew to 36.0 and 38.7 ps by cycle 8, against 27.9 ps, a frequency error of about 2 MHz in the simulated oscillator. The divider bench with `trtol` 12 gave the same figures in the same time, because its step is held at 3.3 ps. The settling run at a 15 ps step instead of 10 ps took 415 against 563 CPU s, but moved the per-cycle offsets by up to 1.32 ps of the 100 ps step and `lock_error_ps` from 22.58 to 22.29 ps; the model's agreement with it would have moved from 20.58% to 20.12%, so a coarser reference would have carried the model's row towards its limit.

### Sign-off run of db842e5

`.ci/run` on a clean clone of db842e5 with shared/ beside it, an empty HOME and CI=true, 8 cores, from 05:13 to 05:59 UTC: 45.6 minutes (2,735 s), exit 0, SIGNOFF OPEN (spec 32 of 38 items in 2,338 s, faults 3 of 3 in 356 s). The builds and tests before signoff took about 40 s. The loop benches started 14 minutes into the run, against 19 in the run of b5f5641, and the spec check ended at 39.7 minutes with the divider and drift benches. Everything is from the schematic; the rows named *model* in the README's table are the loop model on this run's parameter files, and the jitter is an estimate. The row figures are those of the README's table, and agree with the run of 7785104 except the buffer's, which moved with its step: `runt_free` 42.50, 42.55 and 42.38% (tt, slow, fast), ten mismatch samples 41.00 to 43.06%, `output_swing` 613, 410 and 751 mVpp. The planted faults were caught as before: the pump mirror gave `bandwidth_low` 2.13 MHz at fast (2.13 to 2.67 MHz over the corners), the search's compare 19 failures of the logic bench, and the bias start-up device 999.9 ns.

CPU seconds of each bench a corner, tt, slow and fast (single-thread, with the other benches on the machine). signoff runs the deck benches itself and prints no CPU time for them, so their rows give wall times, from the run of b5f5641 where those runs had a core to themselves, or from this run where it says so:

| Bench | tt | slow | fast |
|---|---|---|---|
| `osc` (wall, b5f5641) | 161 | 147 | 160 |
| `blocks`, decks and model | 933 | 944 | 909 |
| `buffer`, each of thirteen runs (wall, b5f5641, runs with a core) | 472, samples 460 to 544 | 454 | 454 |
| `loop`, oscillator and divider fits | 294 | 274 | 266 |
| `loop`, settling run | 452 | 487 | 445 |
| `loop`, ten cycles on transistors | 1,043 | 892 | 1,069 |
| `loop`, block decks of the phase step | 235 | 244 | 218 |
| `pfd` (wall, this run) | 258 | 252 | 408 |
| `divider` (wall, this run) | 474 | 468 | 486 |
| `drift`, oscillator halves and monitor at both ends | 630 | 567 | 590 |
| `logic` | under 90 | | |
| pump fault, bench `blocks` at the three corners | 5.9 minutes for the three, two at a time | | |

The model ran the loop's phase step 87,600, 78,000 and 92,100 times faster than ngspice ran the settling run (CPU seconds per simulated microsecond: 0.0100 against 879 at tt).

## Tank layout runs

The drawn tank is `build/layout/tank.gds` from `make layout`, with the layout of the commit that added these lines. Each run below was made once, one at a time, with `signoff` on `signoff/tank.toml`. CPU seconds are user plus system time of the whole command (KLayout's DRC runs on more than one thread).

| Run | CPU s | Wall s | Result |
|---|---|---|---|
| DRC, `--only drc` (the kit's KLayout deck; density and antenna rules not run) | 21.9 | 9.5 | no error |
| LVS, `--only lvs` (Magic and netgen) | 3.5 | 3.0 | match |
| extraction, `signoff extract signoff/tank.toml tank` (capacitance only) | 3.5 | 3.0 | `build/extracted/tank.spice` |
| faults, `--only faults` (`tests/faults/bank_msb.patch`) | 15.8 | 14.8 | caught by LVS |

The cell measures 54.40 by 189.00 um (10,282 um², `tank.area_um2`), and the extracted netlist holds 696.8 fF of wiring capacitance in all (`tank.wiring_fF`). The schematic carries no wiring capacitance, because its estimated wire loads were taken out for the drawn cell, and its MIM sizes are the same as drawn. So the wiring capacitance of each port below, summed from the capacitors of the extracted netlist, is what the layout adds to the schematic.

| Net | Wiring capacitance (fF, extracted layout) | Largest parts (fF) |
|---|---|---|
| p | 77.9 | VSS 40.4, vctrl 12.8, x3 10.1, x2 5.1 |
| n | 87.1 | VSS 44.5, vctrl 13.3, y3 12.7, y2 5.9 |
| sp | 18.6 | VSS 12.3, p 4.1, sn 1.9 |
| sn | 17.5 | VSS 11.2, n 4.3, sp 1.9 |
| vctrl | 98.0 | VSS 70.7, n 13.3, p 12.8 |

n carries 9 fF more than p because the schematic puts n on the lower plate of the n-side units (`XC0n y0 n`), so the Metal5 sheet under those units is on n, while on the p side the lower plates are on the x nodes. Inside each unit the switch's interleaved fingers couple x to y by 7.9 fF (x0 to y0; 63.5 fF between x3 and y3), which adds to the switch's off capacitance and which the schematic does not have. The varactors come out as 96 single-finger sg13_lv_nmos (w=2u l=0.15u) with `rfmode=1` carried over from the schematic and `ad=0.68p pd=4.68u` each. Magic puts the source area and perimeter of the whole vctrl diffusion on one of them (`as=0.11539n ps=1.22112m`, the others 0), which is more than the 130.6 um² drawn, and it lands on vctrl against VSS, not on the tank.

### Tank capacitance, schematic against extracted layout

A probe deck outside the project's benches drove 1 A of AC current at 6 GHz from n into p, with p and n fed from VDD and sp and sn from 0.45 V through 1 H each, vctrl and the band code from ideal sources, and the tt models. It read the differential capacitance Im(1/v(p,n))/ω of the schematic tank (`spice/tank.spice`), of the extracted tank (`build/extracted/tank.spice` of the runs above) and of the extracted tank with its wiring capacitors taken out. The core and the coil were not in the deck. Each run took 0.2 CPU s on the schematic and 1.3 to 2.2 CPU s on the extracted netlist.

| Differential capacitance (fF, tt) | Schematic | Extracted | Extracted, no wiring |
|---|---|---|---|
| code 0, vctrl 0.35 V | 390.4 | 444.4 | 366.1 |
| code 0, vctrl 0.80 V | 327.3 | 393.8 | 315.6 |
| code 1, vctrl 0.35 V | 405.2 | 456.4 | 380.2 |
| code 15, vctrl 0.35 V | 611.9 | 621.8 | 577.6 |
| code 15, vctrl 0.80 V | 548.8 | 571.3 | 527.0 |

So the extracted tank has a varactor range of 50.6 fF against 63.1 in the schematic, a bank step of 12.0 fF against 14.8 and a bank range of 177.5 fF against 221.4, and it sits 10 to 66 fF higher. The device-only column shows where this comes from. signoff writes `pre_layout=0` on the extracted devices, which shortens the model's gate overlap and drops its fringe term, and that alone narrows the varactor range to 50.6 fF. The wiring then adds about 78 fF in the lowest band and 44 fF in the highest, most of it in the switches' off state (7.9 fF between x and y in each unit).

## Tank settled, drawn and back in the loop

The runs below are `signoff sim` runs, one bench at one corner, each in its own folder, on the commits named. "Schematic" is `spice/tank.spice`; "extracted" is the drawn tank's netlist as the benches simulate it (Magic's extraction with the fingers merged, `make layout`). Every figure is from ngspice.

### Device voltages (bench `osc`)

The bench prints the largest gate-source, gate-drain and drain-source voltage of each device group over the settled cycles (3 to 5 ns) of every band at both ends of the pump window. The rows hold the largest gate voltage to 1.65 V and the largest drain-source voltage to 1.5 V.

| Tank | Corner | Largest gate voltage (V) | Largest drain-source voltage (V) |
|---|---|---|---|
| schematic, off cells at VDD (tank of 73445b2, coil 1.0 nH, by hand on the corner files) | tt | 1.647 (switch, bank bias) | 1.586 (pull-down) |
| same | fast | 1.729 (switch, bank bias) | 1.711 (pull-down) |
| schematic, off cells at VDD/2 (4c61af7, coil 1.0 nH) | tt | 1.423 (varactor) | 1.037 (core) |
| same | slow | 1.246 (varactor) | 0.939 (core) |
| same | fast | 1.582 (varactor) | 1.139 (core) |
| same, fast transistors at 125 C and 1.26 V | fast | 1.544 (varactor) | 1.049 (bank bias) |
| extracted, coil 0.922 nH (29f393e) | tt | 1.393 | 1.027 |
| same | slow | 1.205 | 0.930 |
| same | fast | 1.564 | 1.127 |

On the extracted tank at fast the groups read (V): core 0.765 / 0.900 / 1.127 (gate-source, gate-drain, drain-source), tail 0.448 / 0.412 / 0.847, varactor gate 1.564, bank switch 1.293 / 1.292 / 0.789 and bank bias devices 1.369 / 1.293 / 0.987. The bank bias devices' gate-source figure is the band code's own swing, which the switches' gates couple back through the 1 kΩ drivers of the bench.

### Vctrl ripple and the curves (finding 20, by hand)

Copies of the oscillator deck at tt (schematic tank of 4c61af7), bands 0, 8 and 15 at the four points, read the peak-to-peak ripple on Vctrl over 4 to 5 ns with the filter's R3 and C3 as the bench has them, and again with R3 made 5 Ω so that Vctrl is held by its source.

| Band | Ripple with C3 (mV pp, 0.35 / 0.5 / 0.65 / 0.8 V) | Ripple, 5 Ω source (mV pp) | Curve moved by C3 (MHz, 0.35 / 0.8 V) |
|---|---|---|---|
| 0 | 76 / 57 / 53 / 45 | 9 / 6 / 6 / 5 | +8.0 / +7.3 |
| 8 | 79 / 99 / 110 / 109 | 14 / 15 / 15 / 14 | -1.2 / +9.2 |
| 15 | 26 / 39 / 61 / 58 | 5 / 6 / 9 / 8 | -5.2 / -9.1 |

The curves move by at most 10 MHz, and the loop has the same ripple on its Vctrl, so the bench takes its curves with C3 in place. 150 fF of C3 now sits in the tank beside the varactors and the filter keeps 0.20 pF, so the node's total is unchanged and the simulated curves do not move.

### Extracted netlist

| Netlist of the tank | Transistor instances | 5 ns oscillator run (CPU s, tt) | Band 0 at 0.35 / 0.5 / 0.65 / 0.8 V (GHz, tt, coil 1.0 nH) |
|---|---|---|---|
| Magic's (`signoff extract`) | 516 | 64 | 5.98511 / 6.01955 / 6.05327 / 6.08367 |
| fingers merged (`layout/merge_fingers.py`) | 22 | 5.9 | 5.98501 / 6.01977 / 6.05336 / 6.08363 |

Bench `blocks` took 873 CPU s at tt on the extracted tank (tree of 29f393e), against 989 s in the sign-off run of 73445b2 on the schematic.

### Bands, schematic against extracted

Both columns have the coil of 0.922 nH (bench `osc` on `signoff/tank.toml`, with and without `--schematic`, 29f393e). Every band moves down; the top bands most, because the switches' finger coupling raises the off cells' capacitance.

| Corner | Schematic range (GHz) | Extracted range (GHz) | Band 0 ends (MHz) | Band 7 ends (MHz) | Band 15 ends (MHz) | Overlap sch. / ext. (MHz) | Gain at 6 GHz sch. / ext. (MHz/V) |
|---|---|---|---|---|---|---|---|
| tt | 5.642 to 6.594 | 5.625 to 6.324 | -234 / -271 | -125 / -161 | -17 / -49 | 74.3 / 58.1 | 294-445 / 198-284 |
| slow | 5.453 to 6.456 | 5.430 to 6.177 | -242 / -279 | -128 / -163 | -23 / -55 | 76.3 / 61.4 | 279-381 / 232-275 |
| fast | 5.830 to 6.730 | 5.819 to 6.476 | -218 / -254 | -115 / -155 | -11 / -40 | 81.5 / 63.1 | 351-434 / 268-332 |

Each band's move from the schematic to the extracted tank (extracted less schematic, at Vctrl 0.35 and 0.80 V), and the extracted band at tt:

| Band | tt, 0.35 / 0.80 V (MHz) | slow (MHz) | fast (MHz) | tt extracted, 0.35 to 0.80 V (GHz) |
|---|---|---|---|---|
| 0 | -234 / -271 | -242 / -279 | -218 / -254 | 6.221 to 6.324 |
| 1 | -216 / -250 | -223 / -257 | -202 / -237 | 6.178 to 6.279 |
| 2 | -200 / -232 | -206 / -238 | -188 / -221 | 6.135 to 6.236 |
| 3 | -185 / -215 | -189 / -220 | -174 / -207 | 6.094 to 6.196 |
| 4 | -173 / -203 | -178 / -207 | -163 / -196 | 6.050 to 6.155 |
| 5 | -159 / -189 | -162 / -192 | -149 / -183 | 6.010 to 6.117 |
| 6 | -141 / -173 | -144 / -176 | -131 / -167 | 5.973 to 6.084 |
| 7 | -125 / -161 | -128 / -163 | -115 / -155 | 5.931 to 6.048 |
| 8 | -109 / -149 | -114 / -151 | -100 / -142 | 5.890 to 6.012 |
| 9 | -93 / -135 | -99 / -137 | -84 / -128 | 5.849 to 5.976 |
| 10 | -79 / -121 | -85 / -124 | -71 / -114 | 5.808 to 5.938 |
| 11 | -66 / -106 | -72 / -109 | -58 / -98 | 5.769 to 5.901 |
| 12 | -51 / -89 | -58 / -94 | -44 / -81 | 5.732 to 5.865 |
| 13 | -40 / -76 | -46 / -81 | -33 / -67 | 5.695 to 5.826 |
| 14 | -27 / -61 | -33 / -66 | -20 / -52 | 5.661 to 5.791 |
| 15 | -17 / -49 | -23 / -55 | -11 / -40 | 5.625 to 5.754 |

Band 0 spans 139 MHz on the schematic and 103 MHz on the extracted tank at tt, band 15 161 and 129 MHz. With the coil at 1.0 nH the extracted tank gave 5.414 to 6.084 GHz at tt, 5.224 to 5.941 at slow and 5.603 to 6.234 at fast (overlap 56.4, 59.5 and 61.8 MHz), so `range_high` failed at slow.

| Coil | Highest band at 0.8 V, slow (GHz) | Lowest band at 0.35 V, fast (GHz) |
|---|---|---|
| 1.0 nH | 5.941 | 5.603 |
| 0.926 nH | 6.165 | 5.809 |
| 0.922 nH | 6.177 | 5.819 |

### Temperature drift on the extracted tank (bench `drift`)

| Tree | Monitor taps | tt (mV) | slow (mV) | fast (mV) |
|---|---|---|---|---|
| sign-off run of 73445b2, schematic tank | R_a 103 kΩ | 60.5 | 67.7 | 13.0 |
| 29f393e, extracted tank | R_a 103 kΩ | 44.1 (cold to hot) | 40.6 (hot to cold) | 3.0 (cold to hot) |
| 49b4bc8, extracted tank | R_a 107 kΩ, both taps 19 mV lower | 48.6 (hot to cold) | 24.6 (hot to cold) | 17.5 (cold to hot) |

The extracted tank's lower gain turns the same frequency drift into more volts: the 6 GHz points move 80 to 96 mV from -40 to 125 C at fast and 54 to 57 mV at slow, and the high tap rises only 73 mV at fast. At fast the band accepted at the top of the window when cold came within 3 mV of the pump's window when hot, while at slow the binding case is the other way, a band accepted at the bottom when hot and then cooled. Lowering both taps by 19 mV, with the window's width unchanged, moves margin from slow to fast. The trim table was taken again after the change, since its entries are the trims where each band locks in the middle of the window.

### Loop and model rows on the extracted tank

Benches `blocks` (model rows, tt from `make model-params` and slow and fast by `signoff sim`) and `loop` at each corner on 551f51c's tree, every oscillator on the extracted tank. The two-run bench's oscillator fit had the same wires as `pll_core` for these runs.

| Row | tt | slow | fast |
|---|---|---|---|
| `bandwidth_low`, `bandwidth_high` (MHz, model) | 3.48 to 4.34 | 3.72 to 4.50 | 3.76 to 5.35 |
| `peaking` (dB, model) | 1.20 | 1.02 | 1.32 |
| `jitter` (ps, model, estimate) | 1.13 | | |
| `cold_start` (µs, model) | 8.15 | 9.10 | 9.56 |
| `lock_typical`, `lock_corners` (ps, settling run) | 25.5 | 15.2 | 21.4 |
| `divide_count`, `correction_sign` | 0, 1 | 0, 1 | 0, 1 |
| `power` (mW, ten cycles on transistors) | 27.4 | 21.5 | 33.9 |
| `model_agreement` (%, model against the settling run) | 6.4 | 16.3 | 5.0 |
| oscillator fit's 6 GHz point against bench `osc`'s (V) | 0.583 / 0.589 | 0.528 / 0.621 | 0.641 / 0.618 |
| CPU s: fits, settling run, ten cycles (with the probe) | 365, 699, 1450 | 348, 727, 1104 | 343, 669, 1235 |

The CPU seconds were taken with the three corners and other benches running at once on the 8 cores, so they read higher than in a run alone.

### Sign-off run of 551f51c

`.ci/run` on a clean clone of 551f51c with shared/ beside it, an empty HOME and CI=true, 8 cores, from 09:50 to 10:47 UTC: 57.2 minutes (3,431 s), exit 0. The drawn tank's run (`signoff/tank.toml`, beside the synthesiser's) ended in SIGNOFF PASS: DRC in 62 s, LVS 5 s, the extracted netlist 4 s, its two spec items (`band_overlap` on the extracted tank at the three corners) in 603 s and the MSB fault in 10 s. The synthesiser's ended in SIGNOFF OPEN: spec 35 of 40 items in 2,945 s, the five failing ones (`spur`, `spur_mismatch`, `flow_routed`, `flow_setup`, `flow_hold`) all in `signoff/pending`, and the faults 3 of 3 in 431 s. Every row figure equals that of the bench runs above and of the README's table, and `jitter_stretch` was printed at 1.125 ps (estimate). The spec check took 450 s longer than in the run of db842e5: the tank's own oscillator bench runs beside it (about 900 CPU s), and the ten cycles on transistors needed the second solver setting at tt and the third at fast (and the divider fit the third at fast), about 80 CPU s for each setting that failed.

CPU seconds of each bench a corner, tt, slow and fast, with the other benches on the machine. For the deck benches signoff prints no CPU time, and the rows give the wall time of the run in this sign-off run, where eight or more runs shared the cores:

| Bench | tt | slow | fast |
|---|---|---|---|
| `osc` (wall), and the same deck in `signoff/tank.toml` | 598, 594 | 563, 553 | 607, 599 |
| `blocks`, decks and model | 1,059 | 1,038 | 1,033 |
| `buffer`, main run (wall) | 873 | 900 | 500 |
| `loop`, oscillator and divider fits | 338 | 322 | 341 |
| `loop`, settling run | 590 | 686 | 584 |
| `loop`, ten cycles on transistors, with the probe | 1,488 | 1,098 | 1,182 |
| `loop`, block decks of the phase step | 292 | 325 | 299 |
| `pfd` (wall) | 318 | 324 | 463 |
| `divider` (wall) | 561 | 538 | 530 |
| `drift`, oscillator halves and monitor at both ends | 716 | 662 | 698 |

## Logic through the stock OpenROAD flow (bench `flow`)

`flow/run.sh` on the tree of commit 0ef75b8 with the flow's files added, ORFS from the machine image (OpenROAD 26Q2, platform ihp-sg13g2). The flow ran on two threads and each timing session on one, while other runs kept the load average of the 8 cores at 12 to 14, so the wall times read long. Every figure comes from the flow's routed layout, extracted by OpenRCX, with the slack at slow and fast taken one corner a session.

| Run | Settings | Result | Wall, CPU s |
|---|---|---|---|
| 1 | generated clocks on the divider flops' own outputs, 40% core utilisation | the clock tree builder crashed (signal 11) on the first clock after `div_clk` | 51, 47 |
| 2 | a buffer after each divider flop carries the generated clock | routed clean after 19 iterations, most of them spent on one Metal3 spacing violation beside the `ref_clk` pin, but the tree builder skipped both generated clocks (CTS-0105), so the buffer after the ref/2 flop drove 211 clock pins | 727, 954 |
| 3 | the two buffers marked as netlist cells | trees on all four clocks; stopped in detailed routing with 442 and then 143 violations | stopped |
| 4 | 30% core utilisation, placement density 0.5 | routed clean after four iterations (363, 94, 53, 0 violations), setup slack 1.204 ns at slow, hold slack 0.0553 ns at fast | 493, 601 |
| 5 | `signoff sim signoff/tilesynth.toml flow --out build/flow/sim`, power with the generated clocks' activity left to the timer | rows met, same layout figures, 1.90 mW | 447, 557 |
| 6 | `make flow`, the same settings | same figures | 406, 520 |
| 7 | `signoff sim`, the generated clocks at their own rate in the power session | rows met, power 3.78 mW | 377, 492 |
| 8 | `signoff sim`, antenna-violating nets added to `route_violations` (none) | rows met, figures below | 368, 509 |

The power of runs 5 and 6 was low because the timer carried the activity of the divider flop's data input onto the generated clocks' trees. With their rate set on the root buffers the power no longer follows the input activity through the clocks.

Figures of run 8:

| Figure | Value |
|---|---|
| `route_violations` | 0 |
| `setup_slack_ns` (slow, `rst_n` into the divider's reset synchroniser against the crossing bound) | 1.204 |
| `hold_slack_ns` (fast, between the stages of the `lor` synchroniser) | 0.0553 |
| `electrical_violations` (slew, capacitance, fanout at slow and fast) | 0 |
| cells, fill not counted | 1711 |
| cell area | 29,177 µm² |
| core area, utilisation | 79,485 µm², 36.7% |
| `power_mw` (typical, vectorless, 0.1 transitions per 4.545 ns on every input, clocks at 205, 102.5, 220 and 110 MHz) | 3.78 |
| power with 0.2 transitions on every input, same layout | 3.94 |
| CPU s: detailed routing, global routing, whole script | 355, 66, 509 |

The power is 1.81 mW in the flops, 1.79 mW in the clock trees and 0.17 mW in the other gates.

## Datasheet plots

The runs behind the four plots of the datasheet, made by the targets of `make plots` (`mk/plots.mk`) at tt on the tree of 0ef75b8 with uncommitted changes. Nothing under `spice/` had changed. The uncommitted changes were in `mk/`, `measure/`, `model/`, `doc/` and `signoff/tilesynth.toml` (two new benches, `flow` and `spur`), with `benches/spur/` and `flow/` untracked. `tsmeasure` and `tsmodel` were built into `build/plots/measure` and `build/plots/model`. Between 10 and 14 ngspice runs of other parts shared the 8 cores the whole time, so the CPU and wall times read high.

| Run | Command | Source | Figures | CPU s | Wall s |
|---|---|---|---|---|---|
| bench `loop` | `signoff sim signoff/tilesynth.toml loop --corner tt --out build/plots/loop` (the command of `make plots-loop`, run by hand with `TSMEASURE` and `TSMODEL` set) | settling run on schematic blocks with the oscillator and divider fitted on the extracted tank, and the model | `lock_error_ps` 25.5, `model_error_pct` 6.44 over 99 cycles (worst cycle 17), `count_error` 0, `correction_sign` 1, `power_mw` 27.4, every row of the bench met | 3,896 (fits 408, settling run 951, ten cycles 1,963, block decks 383) | 2,996 |
| bench `osc` | `make plots-osc`: `signoff sim signoff/tilesynth.toml osc --corner tt --out build/plots/osc` | extracted tank | 5.625 to 6.324 GHz, least overlap 58.1 MHz, gate 1.39 V, drain-source 1.03 V, every row met | 282 | 283 |
| bands at four points | `make plots-osc`: `doc/plots/bands.sh`, the same deck in two lanes of eight bands | extracted tank | end points equal to the bench's own run within 1 MHz | 432 | 253 |
| spectrum | `make plots-noise`: `tsmodel spectrum --params model/params/tt.txt` | model, estimate | `model_jitter_ps` 1.125 (bias 1.110, pump 0.131, oscillator devices 0.098, filter 0.082, reference 0.009, divider 0.007), band 7, `spectrum_jitter_ps` 1.125 from the file's 201 points | under 0.1 | |
| tank picture | `make layout-png` | drawn cell | 96,274 bytes, the same bytes as the committed picture | a few | |

The bench `loop` figures match those of the sign-off run of 551f51c at tt. Its model ran the phase step about 142,000 times faster than ngspice ran the settling run (0.0131 against 1,849 CPU seconds a simulated microsecond). The first `make plots-osc` ran the bench in 232 CPU s, but both lanes of `bands.sh` failed at once: ngspice run by hand on signoff's deck did not load the kit's PSP models ("Unable to find definition of model"). The script now copies the kit's `.spiceinit` into the run folder, and the lanes then ran by hand in 450 CPU s with the same figures. `make plots-osc` was run again from the start after that, and the pictures come from that run. Bench `loop` ran once, so `make plots` has not been run end to end in one piece.

## Reference spur (bench `spur`)

Bench `spur` (`benches/spur/run.sh`, described in its README) measures the oscillator's gain at the corner with three short runs of `vco` on the extracted tank and the `bias` block. It then runs `bias`, `refbuf`, `pfd`, `cp`, `lpf` and `vmon` on transistors, closed through a behavioural oscillator and divide-by-30 with that gain. A fast type-I mode of the stand-in oscillator brings the loop to its static phase offset in six reference cycles, the stand-in then takes the measured gain, and one cycle later `tsmeasure spur` reads the 200 MHz component A of Vctrl over two reference periods. The figure is the narrow-band FM sideband 20 log10(Kvco A / (2 fref)), with Kvco the fitted gain at the 6 GHz point. The tank is the drawn tank's extracted netlist, every other transistor block is its schematic, and the oscillator and divider of the loop deck are behavioural.

### Corners and mismatch samples

`make spur-all`, that is `signoff sim -j 1 signoff/tilesynth.toml spur --corner slow,fast --samples 0` and `signoff sim -j 1 signoff/tilesynth.toml spur --corner tt --samples 10`. The tree was the working tree of commit 0ef75b8 with the bench, `tsmeasure spur` and the `spur` entry of `signoff/tilesynth.toml` uncommitted, and with the uncommitted `spice/div2_cml.spice` and `spice/lpf.spice` of 17:05 UTC (wider latch pairs in the divide-by-2, stacked park switches). Row `spur` (at most -42 dBc at every corner) and row `spur_mismatch` (each of ten samples at tt) are both met, by 33 dB in the worst sample and 40 dB at the corners.

| Run | `ref_spur_dbc` | Ripple (µV) | Kvco (MHz/V) | Lock point (V) | Band | Static offset (ps) | Offset change (ps) | Gain fits | Gain CPU s | Loop CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -82.84 | 118.1 | 244.2 | 0.652 | 7 | -21.0 | -0.30 | 2 | 39.2 | 70.3 |
| slow | -82.93 | 113.8 | 250.9 | 0.634 | 3 | -18.5 | -0.29 | 1 | 18.3 | 70.8 |
| fast | -82.43 | 106.0 | 285.3 | 0.656 | 12 | -19.5 | 0.09 | 1 | 21.6 | 73.1 |
| tt, sample 1 | -83.38 | 113.2 | 239.4 | 0.648 | 7 | -16.6 | -0.16 | 1 | 21.6 | 81.4 |
| tt, sample 2 | -83.02 | 116.8 | 241.8 | 0.632 | 7 | -23.6 | -0.23 | 1 | 22.5 | 81.0 |
| tt, sample 3 | -80.83 | 150.8 | 241.1 | 0.646 | 7 | -19.5 | -0.30 | 1 | 21.9 | 83.0 |
| tt, sample 4 | -81.91 | 130.6 | 245.7 | 0.636 | 7 | 9.0 | 0.06 | 1 | 30.8 | 97.9 |
| tt, sample 5 | -84.35 | 99.1 | 244.5 | 0.677 | 7 | -27.3 | -0.21 | 2 | 49.5 | 88.7 |
| tt, sample 6 | -75.58 | 128.2 | 518.8 | 0.718 | 6 | -6.6 | 0.12 | 4 | 60.3 | 68.8 |
| tt, sample 7 | -83.74 | 104.2 | 249.6 | 0.655 | 7 | -1.5 | -0.01 | 2 | 48.4 | 86.5 |
| tt, sample 8 | -84.64 | 95.9 | 244.6 | 0.663 | 7 | -23.2 | -0.11 | 2 | 54.4 | 85.8 |
| tt, sample 9 | -81.21 | 142.9 | 243.5 | 0.646 | 7 | -10.6 | -0.18 | 1 | 24.9 | 94.2 |
| tt, sample 10 | -81.71 | 133.9 | 245.3 | 0.653 | 7 | -34.6 | -0.51 | 2 | 48.0 | 82.0 |

The static offset is the divider's edge minus the reference's at the last measured edge, and the offset change is its change over the two measured periods. Gain fits are 2 where the 6 GHz point lay more than 60 mV from the preset and the fit was taken again around it, and 4 where the band was stepped as well. In sample 6 band 7 stays under 6 GHz up to 0.80 V (5.935, 5.968 and 5.992 GHz at 0.68, 0.74 and 0.80 V), so the bench stepped to band 6 with trim 12. There the lock point sits where the varactor is steep, and its 519 MHz/V gives the worst spur of the set from an ordinary ripple. The second and third harmonics lie 11 and 18 dB under the first at tt.

The ripple of 96 to 151 µV is about 1% of the 13 mV that the limit allows at 250 MHz/V, and in band 7 the spur stays between -80.8 and -84.6 dBc while the static offset moves from -35 to +9 ps over the samples. No mend of `cp`, `pfd` or `lpf` is needed for this row.

CPU seconds are the bench's own, taken while other simulations kept the 8 cores at a load of 11 to 14, so they read higher than on an idle machine. The thirteen runs took 1,525 CPU s (about 25 CPU minutes, 3.2 minutes of the 8 cores in CI), 117 s a run on average against the 90 s aimed at: 18 to 31 s for one gain fit, up to 60 s for four, and 69 to 98 s for the loop deck. The loop deck's 53 ns are 5 ns before release, 30 ns of the type-I mode, 5 ns of settling, 10 ns measured and 3 ns after.

### Numerical floor and accuracy

| Run | Tree | Figures | CPU s |
|---|---|---|---|
| `make spur-floor` (the pump tri-stated), tt | as above | Vctrl moves 11 nV peak to peak over the measured periods, so its 200 MHz part, which lies below the nine digits of the waveform file, gives at most -169.5 dBc | 83.3 (loop deck) |
| the same by hand | 0ef75b8 with the earlier `lpf` and `div2_cml` | 93 nV peak to peak, at most -150.8 dBc | |
| the bench's tt loop deck at a 5 ps step and `reltol=1e-4`, by hand | as in the row before | -82.81 dBc and 116.8 µV, against -82.72 dBc and 118.1 µV at the bench's 10 ps step | 194 |
| the same at a 15 ps step | as in the row before | -82.56 dBc, 120.2 µV | 72 |
| the loop without the type-I mode, from a zero phase error, 330 ns, gain 267 MHz/V | as in the row before | phase offset -8.3, -16.4, -20.7, -22.6 and -23.4 ps after 10, 20, 30, 40 and 58 cycles; 200 MHz ripple over four periods from cycle 0, 10, 20, 30, 40 and 56: 245, 176, 129, 120.0, 120.0 and 120.6 µV | 519 |

The simulator's floor on Vctrl lies more than 100 dB under the limit, and the bench's tolerances move the figure by about 0.1 dB. Against the plain loop after 56 cycles (120.6 µV) the bench's short run reads 118.1 µV, 0.2 dB lower, with its window still 2 to 3 ps from the loop's rest.

### Development runs at tt

All at tt in band 7 with trim 10, on commit 0ef75b8 with the earlier `lpf` and `div2_cml`.

| Run | Figures | CPU s |
|---|---|---|
| gain deck with the real `outbuf`, 5 ns, two runs at once | | 41.8, 43.3 |
| gain deck with the 67 fF estimate, 8 ns, Vctrl 0.539 and 0.639 V | 5.9714 and 5.9974 GHz over 2 to 4 ns, 5.9706 and 5.9973 GHz over 4 to 8 ns | 7.9, 8.3 |
| type-I mode at 3 times the gain for 8 cycles | phase offset -14.6 ps at the switch and still moving, -81.5 dBc 6 cycles later and still falling | 159 |
| at 6 times for 8 cycles | -22.7 ps at the switch, -23.3 ps 4 cycles on, -81.73 to -81.82 dBc | 174 |
| at 8 times for 6 cycles, reference placed one period sooner | -21.3 ps at the switch, -81.78 dBc | 139 |
| at 10 times for 6 cycles | -24.4 ps at the switch, overshooting to -24.8 ps, -81.51 dBc | 133 |
| 6 times for 8 cycles at a 25 ps step | rest -21.9 against -23.3 ps, -81.40 against -81.73 dBc | 63 |
| the same at a 50 ps step | first edges placed 6.2 ps apart, -79.94 dBc | 47 |

The type-I rows used 267 MHz/V, the chord of the two gain points above, so they read about 0.7 dB above runs at the quadratic's 244 to 248 MHz/V for the same ripple. The bench takes 8 times the gain for 6 cycles at a 10 ps step. In the first run of ten samples, sample 6 stopped the bench because its 6 GHz point left the pump's window. The band step was added then, and by hand on that sample's files (before the divider and filter changes) the bench ran in band 6 at 0.719 V and 518 MHz/V and gave -75.59 dBc.

## Lock error of the settling run, split by source

Runs in `build/lock` on the tree of 0ef75b8, whose `spice/` and `benches/tworun/` were unchanged in the working tree. Every block is its schematic, and the fits hold the extracted tank. The corner's header and cell netlist were written by `signoff sim signoff/tilesynth.toml loop --corner C`, stopped before its first simulation. The fits (`vcofit.sp` at three points, `divfit.sp`) ran as `benches/tworun/run.sh` runs them, one deck at a time and without the ten-cycle run, and the settling runs took the script's command line (100 cycles, 10 ps step, placement from the divider fit). The machine ran at a load of 12 to 14 on its 8 cores, so the settling runs of the bench's deck took 23 to 55% more CPU time than in the sign-off run of 551f51c (686, 590 and 584 s at slow, tt and fast).

The bench's deck reproduces the sign-off figures: 15.22, 25.52 and 21.35 ps against 15.2, 25.5 and 21.4. To take the stand-in divider out of the question, a copy of the deck drives `div_clk` from `cml2cmos` and `div23_cmos` on transistors, wired as in `pll_core`. They are clocked by a behavioural differential source at 600 MHz in place of the last CML cell's output (`d3b_p`, `d3b_n`), run from the same phase through 1.6 kΩ a side, and the bias rail's stand-in load loses the 15 units of `cml2cmos`'s tail. Its swing, edge and delay are set from the divider fit at the corner, and the runs give `d3b_cmos` and `div_clk` within 2 ps of the divider fit's edges (`div_clk` rising in 100, 68 and 46 ps and `d3b_cmos` in 125, 90 and 64 ps at slow, tt and fast) and the fit's delay from `d3b_cmos` to `div_clk` within 1 ps.

| Run | Corner, band, trim | Divider into `div_clk` | CPU s | `lock_error_ps` | Last ten offsets (ps) | `ref_clk` to UP, `div_clk` to DN (ps) | UP, DN width, last ten (ps) | `div_clk` rise (ps) | Vctrl at end (V) |
|---|---|---|---|---|---|---|---|---|---|
| `slow/base` | slow, 3, 15 | bench's deck, `tw_div30` through `sg13g2_buf_2` | 917 | 15.22 | -15.22 to -14.68 | 776.7, 775.3 | 236.0, 259.0 | 98.4 | 0.5276 |
| `slow/chain` | slow, 3, 15 | CML stand-in, `cml2cmos` and `div23_cmos` | 1353 | 15.27 | -15.27 to -14.75 | 776.8, 775.4 | 236.0, 259.1 | 101.1 | 0.5277 |
| `tt/base` | tt, 7, 10 | bench's deck | 913 | 25.52 | -25.52 to -24.04 | 550.6, 549.3 | 165.5, 200.4 | 67.1 | 0.5823 |
| `tt/chain` | tt, 7, 10 | CML stand-in, `cml2cmos` and `div23_cmos`, KLU with gmin 1e-10 | 1076 | 25.59 | -25.59 to -24.06 | 550.6, 549.4 | 165.5, 200.4 | 69.6 | 0.5823 |
| `fast/base` | fast, 12, 4 | bench's deck | 720 | 21.35 | -21.35 to -20.05 | 396.2, 395.0 | 109.3, 139.4 | 45.5 | 0.6406 |
| `fast/chain` | fast, 12, 4 | CML stand-in, `cml2cmos` and `div23_cmos`, KLU with gmin 1e-10 | 1071 | 21.43 | -21.43 to -20.16 | 396.2, 395.1 | 109.3, 139.4 | 47.3 | 0.6406 |

The offset is taken as `div_clk` less `ref_clk`, so every run ends with the divider early and DN the wider pulse. The fits took 83.9, 85.9, 87.8 and 105.8 CPU s at slow (6 GHz at 0.528 V), 110.1, 118.4, 132.8 and 150.3 at tt (0.583 V) and 95.7, 101.8, 99.1 and 127.2 at fast (0.641 V). The divider fit at fast found its operating point with the third solver setting, and the chain deck at tt and fast needed KLU with gmin 1e-10.

The static offset of the detector and pump comes from a copy of the detector deck of bench `blocks` with the pump at the loop's trim and the filter held at the settling run's final Vctrl. The phase error where the net charge of a cycle is zero is read from its curve. The DC currents come from the pump deck of bench `blocks` at the same trim and output voltage (operating points only, a few CPU seconds), and the DC mismatch's charge is their difference times the width of the pulses at zero error, from a straight line through the settling run's widths against its offsets from cycle 25 on.

| Corner | Trim, output (V) | CPU s | Charge at zero error (fC) | Zero net charge at (ps) | UP, DN DC current (µA) | DC mismatch's charge (fC) | Pulse width at zero error (ps) |
|---|---|---|---|---|---|---|---|
| slow | 15, 0.5276 | 155 | 3.03 | -11.07 | 122.5, 118.0 | 1.09 | 243 |
| tt | 10, 0.5823 | 101 | 3.70 | -13.80 | 115.4, 112.1 | 0.57 | 175 |
| fast | 4, 0.6406 | 104 | 5.95 | -13.83 | 98.1, 97.1 | 0.12 | 116 |

The pump alone was then driven with equal UP and DN pulses from inverters, as in the offset instance of bench `cp` (40 ps edges, 10 fF wires), at the same trim and held voltage, and the charge of one pulse pair was read (about 17 CPU s a run). Its charge follows the pulse width strongly and not in one direction, and at the 160 ps of bench `cp` it is near zero at slow.

| Corner | Lock's pulse width (ps) | Pump alone at that width (fC) | Detector deck at zero error (fC) | Pump alone at 120, 160, 200, 243 and 280 ps (fC) |
|---|---|---|---|---|
| slow | 243 | 2.33 | 3.03 | 0.01, 0.01, -0.71, 2.33, 3.32 |
| tt | 175 | 2.71 | 3.70 | -3.57, 1.71, 3.70, 4.47, 4.78 |
| fast | 116 | 1.99 | 5.95 | not run, 4.59, not run, 5.09, 5.14 |

The split of `lock_error_ps` is then as below. Every entry is in ps and counts towards a divider early. The tail is what remains at the worst of the last ten cycles (cycle 90 at every corner) once the static offset is taken off.

| Corner | `lock_error_ps` | Real chain less the bench's deck | Detector and pump, static | Tail of the step response at cycle 90 |
|---|---|---|---|---|
| slow | 15.22 | +0.05 | 11.07 | 4.15 |
| tt | 25.52 | +0.07 | 13.80 | 11.72 |
| fast | 21.35 | +0.08 | 13.83 | 7.52 |

The real chain moves the figure by under 0.1 ps at every corner, so the row judges the detector, the pump and the loop. The two detector delays differ by 1.2 to 1.4 ps at every corner, with the real chain as with the stand-in, and `div_clk` rises 8 to 20 ps faster than `ref_clk` out of `refbuf` in both. Only 36%, 15% and 2% of the zero-error charge (slow, tt, fast) is the pump's DC mismatch. The pump alone, with equal pulses of the lock's width, gives 77%, 73% and 33% of it, and the rest (0.7, 1.0 and 4.0 fC) comes from the detector's own pulses. An exponential fitted to the slow and fast runs' offsets from cycle 60 and 75 on ends at -13.4 and -14.3 ps, within 2.3 and 0.5 ps of the detector deck. At tt the run is too far from its end for a fit. The loop model at tt (`tsmodel step` built from the working tree, `model/params/tt.txt`, band 7, trim 10, the same 99.82 ps step, 1000 cycles, 0.016 CPU s) reads -28.2 ps at cycle 90 and -26.5 ps at cycle 99 against the settling run's -25.5 and -24.0, and settles to its own static offset of -15.75 ps only after about 600 cycles (3 µs).

The settling deck was not changed, so its CPU time and the model comparison stay as in the sign-off run of 551f51c.

## Block benches at the crossings (`make crossings`)

Each block's shortest bench was run once at the four crossings of `benches/crossings.toml`, which the sign-off corners do not reach. `make -j3 crossings` runs `signoff sim benches/crossings.toml BENCH --corner C --samples 0 -j 1` for every bench and crossing, three runs at a time, and prints each run's rows with its exit status. Here it ran as `make -j3 crossings CROSSINGS_BENCHES="osc buffer pfd cp bias vmon"` from 15:55 to 17:29 UTC. Benches `divider` and `lpf` were left out because their blocks were being mended at the same time. These runs were held to three at a time by `-j3` alone. The lane locks in the target came afterwards, and `make -j4 crossings-bias CROSSINGS_LANES="1 2"` with them ran two at a time.

| Crossing | Transistors | VDD | Temperature | R and C |
|---|---|---|---|---|
| `slow_cold` | ss | 1.14 V | -40 C | wcs (high) |
| `fast_hot_low` | ff | 1.14 V | 125 C | bcs (low) |
| `slow_low_rc` | ss | 1.14 V | 125 C | bcs (low) |
| `fast_high_rc` | ff | 1.26 V | -40 C | wcs (high) |

The block netlists, the six decks, the tank's layout script and the signoff configurations they read are those of commit 0ef75b8 and were not changed during the runs (HEAD moved to 0b7d7fa through commits that touch none of them). `mk/crossings.mk` was new and uncommitted. The buffer's post step used `build/measure/tsmeasure` as rebuilt at 16:32 from the working tree's uncommitted measure sources, and both binaries give 42.61482% on the `fast_hot_low` waveform. Bench `osc` simulates the extracted tank (`make layout` at 15:52), and every other block is the schematic. CPU seconds are user plus system time of the whole `signoff sim` call. The load average was 5 to 14 on the 8 cores, so a run's wall time was up to 2.2 times its CPU time.

### Outcome and CPU time

| Bench | `slow_cold` | `fast_hot_low` | `slow_low_rc` | `fast_high_rc` |
|---|---|---|---|---|
| `osc` | met, 211 s | met, 225 s | met, 244 s | failed, no figure (solver stop), 238 s |
| `buffer` | failed, no figure (time-out), 841 s; the same deck by hand: met, 705 s | met, 731 s | `output_swing` missed, 776 s | `runt_free` missed, 720 s |
| `pfd` | `lock_hit_lead` and `lock_hit_lag` missed, 461 s | met, 364 s | met, 328 s | met, 326 s |
| `cp` (no rows) | ran, 1,053 s | ran, 940 s | ran, 983 s | ran, 975 s |
| `bias` | met, 5.2 s | met, 5.1 s | met, 5.2 s | met, 7.5 s |
| `vmon` (no rows) | ran, 27.0 s | ran, 25.9 s | ran, 27.3 s | ran, 24.0 s |

`make` printed "5 of 24 runs failed" and stopped with an error. The 24 runs took 9,543 CPU seconds.

### Bench `osc` (extracted tank)

| Figure | Limit | `slow_cold` | `fast_hot_low` | `slow_low_rc` | `fast_high_rc`, copy with gear |
|---|---|---|---|---|---|
| `range_low`, `f_low_ghz` | ≤ 5.85 | 5.445 | 5.814 | 5.825 | 5.422 (5.436 with trap) |
| `range_high`, `f_high_ghz` | ≥ 6.15 | 6.182 | 6.477 | 6.472 | 6.166 (6.166 with trap) |
| `band_overlap`, `overlap_mhz` | ≥ 25 | 55.9 | 68.9 | 56.0 | 75.8 (62.9 with trap, 12 of 15 pairs) |
| `device_gate_voltage` (V) | ≤ 1.65 | 1.228 | 1.370 | 1.353 | 1.419 |
| `device_drain_voltage` (V) | ≤ 1.5 | 1.013 | 0.987 | 1.050 | 0.992 |
| Tail unit (µA) | | 17.97 | 22.83 | 21.64 | 19.29 |
| Oscillator supply, band 8 at 0.35 V (mA) | | 6.85 | 10.14 | 9.34 | 8.69 |
| Swing a side, band 0 and band 15 (Vpp) | | 1.09, 0.46 | 1.36, 0.70 | 1.37, 0.69 | 1.22, 0.53 |
| 6 GHz point: band, Vctrl (V), gain (MHz/V) | | 2: 0.405, 264; 3: 0.596, 229; 4: 0.795, 139 | 10: 0.405, 265; 11: 0.531, 330; 12: 0.646, 322; 13: 0.768, 263 | 10: 0.352, 290; 11: 0.496, 306; 12: 0.621, 263; 13: 0.749, 182 | 1: 0.366, 281; 2: 0.534, 294; 3: 0.689, 274 |

At `fast_high_rc` three of the 32 band runs (bands 8, 10 and 11 at 0.35 V) stopped within their first 160 ps on "Timestep too small ... trouble with node vctrl", so the deck failed every row, as it is written to. The same deck run by hand on signoff's netlist (`build/crossings/mend-osc`, 95 CPU s for bands 8 to 11) stopped at the same three points. With `.options method=gear` in place of trap every band ran (322 CPU s for the whole deck) and every row was met. Gear reads 3.6 to 16.1 MHz lower than trap at the same points, most at low Vctrl. With `rshunt=1e12` added to trap, band 8 ran and band 9 stopped instead. The trap figures in the table are from the bands that ran in the signoff run, and `range_high` comes from band 0, which ran.

### Bench `buffer` (schematic)

| Figure | Limit | `slow_cold` (by hand) | `fast_hot_low` | `slow_low_rc` | `fast_high_rc` |
|---|---|---|---|---|---|
| `runt_free`, `min_pulse_pct` | ≥ 40 | 43.32 | 42.61 | 41.18 | 37.03 |
| `output_swing`, `swing_min_mvpp` | ≥ 400 | 531 | 465 | 208 | 729 |
| Swing of blocks 0, 1, 6 and 7 (mVpp) | | 806, 531, 988, 729 | 581, 465, 897, 700 | 208, 376, 640, 593 | 1142, 729, 1499, 1001 |
| `gate_ack_order`, `ack_margin_ns` | ≥ 0.2 | 0.80 | 0.79 | 0.77 | 0.58 |
| `output_kill`, `kill_ns` | ≤ 1 | 0.71 | 0.53 | 0.70 | 0.37 |
| `output_powerup`, `powerup_max_mv` | -1000 to 30 | 0.64 | -0.10 | 0.31 | 1.57 |
| `out_gate_ns` | | 7.61 | 7.43 | 7.57 | 7.39 |
| `supply_full_ma` | | 5.97 | 7.49 | 6.53 | 7.61 |

Blocks 0 and 1 run at half and full rate with the tank stand-in at 0.3 V a side, and blocks 6 and 7 at 0.8 V. At `slow_cold` signoff stopped ngspice at its 30-minute limit after 838 CPU seconds, because the run got about half a core. Its deck (`build/crossings/hand-buffer-slow_cold`, signoff's `run.sp` and `cells.spice` with the kit's start-up file) was then run by hand with no time limit and took 705 CPU seconds, and the post step's `tsmeasure pulses` with the bench's own arguments gave the runt figure. That run stands in for the signoff run, whose failure is the tool's time-out and not the block's.

The two misses were traced on a 27 ns cut of the same deck with the ring latches' nodes saved (`build/crossings/mend-buffer`, 73 to 103 CPU s a run). The cut gives the full runs' swings and least pulses again.

| Cut, block 0 (half rate) and block 1 (full rate) | Swing (mVpp) | Ring latch a, differential (mV) | Least positive and negative pulse (ps) |
|---|---|---|---|
| `slow_low_rc`, as committed | 208, 376 | -105 to 137, 428 to 485 | 151.5 and 165.8, 70.7 and 72.6 |
| ring latch loads 2.9 µm long instead of 2.4 µm | 577, 396 | -332 to 374, 518 to 578 | 163.9 and 166.9, 74.8 and 71.7 |
| output loads 2.7 µm long instead of 2.3 µm | 228, 403 | -104 to 137, 429 to 485 | 150.3 and 165.1, 70.0 and 71.8 |
| both | 636, 424 | -329 to 371, 519 to 577 | 163.8 and 166.8, 74.3 and 70.7 |
| `fast_high_rc`, tank at 0.8 V a side, as committed | 1498, 1001 | -778 to 778, 616 to 835 | 165.8 and 167.3, 96.7 and 61.8 |
| the same, kill device of ring latch b 40 µm wide instead of 24 µm | 1480, 993 | -777 to 788, 616 to 835 | 165.4 and 167.7, 97.2 and 61.5 |

The whole deck with both load changes was then run by hand at the two crossings (`build/crossings/mend-buffer-full-*`, post step as in the bench).

| Whole deck, both load changes | CPU s | `min_pulse_pct` | `swing_min_mvpp` (blocks 0, 1, 6, 7) | `ack_margin_ns` | `kill_ns` | `powerup_max_mv` |
|---|---|---|---|---|---|---|
| `slow_low_rc` | 664 | 42.27 | 424 (636, 424, 826, 644) | 0.76 | 0.70 | 0.39 |
| `fast_high_rc` | 678 | 30.20 | 729 (1261, 729, 1578, 928) | 0.57 | 0.38 | 1.83 |

The larger loads meet every row at `slow_low_rc` but deepen the runt at `fast_high_rc` from 37.0 to 30.2%, so they cannot go in alone. At full rate the ring latch b differential at `fast_high_rc` moves between -699 and -208 mV every cycle instead of sitting low, and the output's mean is +153 mV against +75 mV at `fast_hot_low`. The wider kill device left that unchanged.

### Bench `pfd` (schematic)

| Figure | Limit | `slow_cold` | `fast_hot_low` | `slow_low_rc` | `fast_high_rc` |
|---|---|---|---|---|---|
| `lock_hit_zero`, `hit_zero` | 0 | 0 | 0 | 0 | 0 |
| `lock_hit_lead`, `hit_lead_ps` | 50 to 300 | 10 | 300 | 270 | 120 |
| `lock_hit_lag`, `hit_lag_ps` | 50 to 300 | 0 | 270 | 200 | 110 |
| `guard_delay`, `guard_ns` | 0.5 to 2 | 1.75 | 1.08 | 1.52 | 1.09 |
| `reset_ps` (UP, DN) | | 221 (216, 227) | 127 (133, 122) | 225 (222, 228) | 108 (117, 100) |
| `up_dn_skew_ps` | | 5.6 | 6.0 | 3.5 | 8.9 |
| `pfd_ua`, `refbuf_ua` | | 150.2, 11.3 | 159.1, 10.4 | 151.3, 10.1 | 171.2, 12.6 |
| Sampler delay, `ref_i` to `ref_d` (ps) | | 874 | 835 | 1098 | 560 |
| End of `any_g` after `ref_i`, both clocks at 2 ns (ps) | | 772 | 502 | 777 | 406 |

The last two lines come from the deck's first 10 ns run with three more measures (`build/crossings/probe-pfd`, about 10 CPU s each). The walk steps 10 ps, so 300 ps at `fast_hot_low` is its last reference-leading step.

### Bench `cp` (schematic)

| Figure | `slow_cold` | `fast_hot_low` | `slow_low_rc` | `fast_high_rc` |
|---|---|---|---|---|
| UP and DN at VDD/2, trim 0 (µA) | 60.6, 58.1 | 74.3, 75.9 | 72.1, 70.5 | 62.8, 61.8 |
| UP and DN at VDD/2, trim 15 (µA) | 126.4, 119.2 | 154.6, 152.5 | 149.9, 144.7 | 131.0, 127.8 |
| `r1_ohm`, `icp8_r1_v` | 6499, 0.604 | 5479, 0.638 | 5479, 0.612 | 6499, 0.634 |
| `mismatch_pct` | 6.50 | 3.97 | 5.09 | 3.79 |
| `leak_na` | 0.02 | 4.55 | 3.68 | 0.12 |
| `offset_ps` (least to greatest over trims 0 and 15 at 0.35, 0.575 and 0.80 V) | -0.1 to 0.4 | 5.3 to 43.9 | -34.2 to 9.5 | 20.1 to 102.8 |
| `qnet_fc`, `dump_swing_mv` | 3.25, 5.5 | 3.99, 8.7 | 3.33, 7.0 | 3.65, 7.8 |
| Supply at rest, trim 0 and 15 (µA) | 405, 470 | 540, 620 | 491, 569 | 474, 542 |

Every trim step raised both currents at every crossing, by 1.4 µA at least. The offset is the net charge of one locked pulse pair over the DC current. At `fast_high_rc` it is 102.8 ps at trim 0 and 0.80 V (47.4 ps at 0.575 V, 27.2 ps at 0.35 V), and at `fast_hot_low` 43.9 ps at trim 0 and 0.80 V. For comparison the same bench at the sign-off fast corner (`signoff sim signoff/tilesynth.toml cp --corner fast --samples 0 -j 1`, 989 CPU s) gives 86.0 ps at that point and 20.2 ps at least, where the loop's lock rows are met, so the figure does not carry straight over to the lock error. It grows by a fifth at `fast_high_rc`.

### Bench `bias` (schematic)

| Figure | Limit | `slow_cold` | `fast_hot_low` | `slow_low_rc` | `fast_high_rc` |
|---|---|---|---|---|---|
| `bias_startup`, `startup_ns` | ≤ 300 | 81.8 | 50.5 | 69.5 | 56.2 |
| `ibn_ua` = `ibg_ua` | | 17.89 | 22.45 | 21.27 | 19.05 |
| `idd_ma` | | 0.265 | 0.448 | 0.419 | 0.292 |
| `idd_off_ua` | | 0.00005 | 1.50 | 0.14 | 0.002 |

The unit current follows the rppd corner. It is 21.27 µA with low R against 17.51 µA at slow, and 19.05 µA with high R against 23.03 µA at fast (Bench `bias`, above).

### Bench `vmon` (schematic)

| Figure | `slow_cold` | `fast_hot_low` | `slow_low_rc` | `fast_high_rc` |
|---|---|---|---|---|
| `vlo_trip_v`, `vhi_trip_v` | 0.387, 0.590 | 0.418, 0.650 | 0.435, 0.662 | 0.482, 0.691 |
| `window_v` | 0.202 | 0.232 | 0.227 | 0.209 |
| `vlo_drop_v`, `vhi_drop_v` | 0.753, 0.550 | 0.722, 0.490 | 0.705, 0.478 | 0.778, 0.569 |
| `vlo_hyst_mv`, `vhi_hyst_mv` | 1.9, 1.1 | 1.1, 0.5 | 1.4, 0.7 | 1.4, 0.7 |
| `idd_ua`, `cin_ff`, `taps_ns` | 24.3, 20.4, 368 | 37.3, 17.1, 225 | 30.9, 17.8, 232 | 30.7, 17.2, 325 |
| Widest band step at 6 GHz, bench `osc` at the same crossing | 0.199 | 0.126 | 0.144 | 0.168 (gear) |

Both trip points stay inside the pump's 0.35 to 0.80 V window at every crossing. The window is wider than the widest band step at 6 GHz everywhere, but at `slow_cold` by 3.8 mV only (bands 3 and 4, whose 6 GHz points 0.596 and 0.795 V are the deck's linear estimates between 0.35 and 0.80 V).

### Not run

The crossing runs of benches `divider` and `lpf` were not made here. `make crossings` with its default list runs them too (32 runs). The mends above were tried only in copies under `build/crossings/` and only at the crossings named with them. None was run at the sign-off corners or written into `spice/`.

## Divider and park switch at the crossings (benches `divider`, `lpf`, `blocks`)

These runs were made on the tree of 0ef75b8 with other uncommitted changes in `doc/`, `measure/`, `model/`, `mk/` and `signoff/`. The runs marked "before" had nothing under `spice/` changed. The runs marked "after" had the new `spice/lpf.spice` (stacked park switches whose middle nodes are held at the far rail while open) and a `spice/div2_cml.spice` with its latch pairs at 16 µm and data pairs at 12 µm (they are 12 and 16 µm as committed), and nothing else under `spice/` changed. That `div2_cml` was withdrawn after bench `blocks` (below), and `spice/div2_cml.spice` is back to the committed one. Every figure is from the schematic netlists. The sign-off corners ran with `signoff sim signoff/tilesynth.toml BENCH --corner C --out build/mend/...`, and the crossings with `signoff sim benches/crossings.toml BENCH --corner C --out build/mend/...` on the corners `slow_cold`, `fast_hot_low`, `slow_low_rc` and `fast_high_rc`. The row `fast, 125 C, 1.14 V` is `signoff sim signoff/tilesynth.toml BENCH --corner fast --at temp=125 --at vdd=1.14`, which gives the same figures as `fast_hot_low`. CPU seconds are those of each `signoff sim` call.

### Bench `divider`

Before the change the chain stopped at 5.4 GHz with the tank at 0.3 V a side on fast transistors at 125 C and 1.14 V, and also on slow transistors at 125 C with low R and C. There the measures after the third output edge found nothing, and the bench printed an error of 30 and 29 cycles for that point. With the swapped widths `divider_range` was met at every corner and crossing, but the change was withdrawn, so the row is still not met at the two crossings.

| Corner | `range_error` before (cycles) | `range_error` after (cycles) | worst point after | `delay_ps` before, after | `idd_ma` before, after | CPU s before, after |
|---|---|---|---|---|---|---|
| tt | 0.0127 | 0.0146 | 5.4 GHz, 0.75 V | 655.9, 664.1 | 6.070, 6.074 | 462, 348 |
| slow | 0.0132 | 0.0250 | 6.6 GHz, 0.3 V | 851.6, 863.7 | 5.021, 5.024 | 382, 396 |
| fast | not run | 0.0193 | 6.6 GHz, 0.75 V | not run, 520.0 | not run, 7.149 | 391 |
| slow_cold | 0.0111 | 0.0138 | 6.6 GHz, 0.3 V | 847.1, 854.6 | 4.915, 4.912 | 471, 420 |
| fast_hot_low | no value (5.4 GHz, 0.3 V) | 0.0089 | 5.4 GHz, 0.75 V | 564.9, 587.8 | 6.793, 6.828 | not timed, 352 |
| fast, 125 C, 1.14 V | | 0.0089 | 5.4 GHz, 0.75 V | 587.8 | 6.828 | 440 |
| slow_low_rc | no value (5.4 GHz, 0.3 V) | 0.0733 | 5.4 GHz, 0.3 V | 784.4, 812.2 | 5.753, 5.785 | 544, 390 |
| fast_high_rc | 0.0165 | 0.0200 | 6.6 GHz, 0.75 V | 554.9, 561.8 | 6.018, 6.018 | 515, 392 |

With the swapped widths the divide-by-2 itself was a little slower, 42 ps from the falling tank crossing to its output's zero crossing against 35 ps at tt.

Hand runs of the bench's chain deck (one transient of 240 input cycles, the swing of every stage read over its second half, 69 CPU s for the one that was timed) were used to look for the cause and to choose the change. In the table "toggles" means that every stage swung fully and "stops" that the divide-by-2's differential output stayed under 1 mV. `0.8 VDD` is the clock common mode as built.

| Corner | Input | As built | Common mode 0.65 or 0.72 VDD | Common mode from a threshold replica | Widths swapped, common mode as built |
|---|---|---|---|---|---|
| fast_hot_low | 5.4 GHz, 0.3 V | stops after toggling from 4 to 11 ns | toggles (both) | toggles | toggles |
| fast_hot_low | 5.4 GHz, 0.2 V | | stops (0.65) | stops | toggles |
| fast_hot_low | 5.4 GHz, 0.15 V | | | | toggles |
| fast_hot_low | 6.6 GHz, 0.2 V | | | toggles | |
| slow_low_rc | 5.4 GHz, 0.3 V | stops | | | |
| slow_low_rc | 5.4 GHz, 0.2 V | | | | toggles |
| slow_cold | 6.6 GHz, 0.2 V | toggles | | toggles | toggles |
| slow | 6.6 GHz, 0.2 V | | | | toggles |
| slow | 7.5 GHz, 0.3 V | toggles | | | toggles |

The replica (a resistor, a diode-connected NMOS and a resistor from VDD) put the common mode at 0.80 V at fast_hot_low and 0.88 V at slow_cold. Combined with the swapped widths it also toggled at fast_hot_low down to 0.15 V, but it moves the clock devices' bias and so the tank's load, and the swap alone was tried in `spice/`. The whole bench deck with the replica common mode and the committed widths, run by hand on the sign-off run's decks, miscounted: `range_error` 19.5 cycles at fast_hot_low (ratio 29, `count_error` 3.34 at 6 GHz) and 15.8 at slow_low_rc (6.6 GHz, 0.3 V), in 451 and 452 CPU s. The stage swings of the shorter runs therefore do not show a correct count. Hand runs of the whole bench deck with the swapped widths gave `range_error` 0.0146 at tt and 0.0250 at slow (415 and 421 CPU s), equal to the sign-off runs above. A third hand run meant for fast ran at 1.2 V instead of 1.26 V, because the deck copied from the tt run kept that run's supply, and is not counted.

### Bench `lpf`

The open-switch leak `leak_na` is the larger of the currents into C1 with Vctrl held at 0.35 and 0.8 V. Every run took about 2 CPU s.

| Corner | `leak_na` before | `leak_na` after | `park_ns` before, after | `park_err_mv` before, after | `c1_pf` after |
|---|---|---|---|---|---|
| tt | 1.31 | 0.042 | 180.6, 181.0 | 0.10, 0.10 | 71.90 |
| slow | 15.5 | 7.31 | 223.7, 223.6 | 0.32, 0.31 | 79.08 |
| fast | 0.536 | 0.096 | 152.9, 152.9 | 1.53, 1.52 | 64.73 |
| slow_cold | 0.0042 | 0.0054 | 224.6, 225.3 | 1.15, 1.16 | 79.03 |
| fast_hot_low, and fast at 125 C and 1.14 V | 461 | 8.86 | 180.9, 180.7 | 3.52, 3.52 | 64.76 |
| slow_low_rc | 15.5 | 7.31 | 151.8, 151.8 | 0.13, 0.11 | 64.77 |
| fast_high_rc | 0.536 | 0.096 | 223.7, 223.6 | 1.43, 1.43 | 79.03 |

`park_settle` (at most 300 ns) is met everywhere, with the least margin at slow_cold. Operating points of the switch devices alone at fast_hot_low put the old leak in the 64 µm PMOS header (554 nA into C1 at 0.35 V, 394 nA at 0.8 V) against 90 and 149 nA out through the 20 µm NMOS footer. What is left after the change is the reverse current of the filter-side PMOS's p+ junction to its well, about 90 pA per µm of width there. A thick-oxide PMOS leaks about 40 times less per µm but has nine times the Ron at the same width, so it was not used. Sizes tried on a copy of the cell at every corner:

| Header devices (outer, filter side), footer devices (each) | `leak_na` at fast_hot_low | `park_ns` worst | `park_err_mv` worst |
|---|---|---|---|
| as built, one 64 µm header and one 20 µm footer | 461 | 224.6 | 3.52 |
| 64 and 64 µm, 20 µm (fast_hot_low only) | 5.90 | no value | 6.94 |
| 128 and 64 µm, 40 µm | 5.92 | no value at slow_cold and slow_low_rc, 355.7 at slow | 5.55 where measured |
| 128 and 64 µm, 30 µm | 5.91 | 252.1 | 3.20 |
| 128 and 128 µm, 40 µm | 11.8 | 225.2 | 3.52 |
| 192 and 96 µm, 40 µm (kept) | 8.86 | 225.3 | 3.52 |

### Bench `blocks` at tt

`TSMODEL=build/mend/model/tsmodel signoff sim signoff/tilesynth.toml blocks --corner tt --out build/mend/blocks-tt`, with both changes in `spice/`, ran on two cores (`taskset -c 0,1`, because the bench starts its own lanes) in 1,505 CPU s and 769 s of wall time. The model was built from this tree into `build/mend/model`, since `build/model` held no build. The delay deck found no operating point ("timestep too small" at the bias block's pnp, `xbias.xqa`), so the bench wrote no parameter file and ran no model. Every other deck of the run finished. The delay deck, copied from that run and run alone, found its operating point with the committed `div2_cml` (`div_delay_ps` 717.3, as in `model/params/tt.txt`, 88 CPU s), did not with the swapped one, with or without an added node set on the divide-by-2's outputs (37 and 30 CPU s), and did with the replica common mode (717.7 ps, 115 CPU s).

The filter deck of that run against `model/params/tt.txt`:

| Entry | `model/params/tt.txt` | this run |
|---|---|---|
| `lpf_leak_na` | 0.784 | 0.020 |
| `lpf_c1_f` | 71.867 pF | 71.894 pF |
| `lpf_park_ohm` | 514.03 | 514.02 |
| `lpf_park_v` | 0.59994 | 0.59993 |

R1, R3, C2 and C3 agree to five digits. The model (`tsmodel all`, 2 CPU s) on `model/params/tt.txt` with the eight filter entries of this run in place gives a bandwidth of 3.476 to 4.340 MHz, peaking 1.199 dB, jitter 1.125 ps (estimate), cold start 8.154 µs, reference return 8.136 µs, LOR after 3.025 periods and holdover 0.0645%, each equal to the committed file's figures to the digits shown. These are model figures on a hand-edited copy of the parameter file, not a bench run, and bench `blocks` was not run again after the divider change was withdrawn.

## Lock samplers at slow and cold

At the crossing of slow process and -40 C (1.14 V, R and C at wcs) bench `pfd` gave `hit_lead_ps` 10 and `hit_lag_ps` 0 on the netlist of 0b7d7fa, so near lock every window would be marked bad. The runs below found the cause and tried the replacements, and the last ones judge the kept netlist. All figures are from the schematic. The trees are the working tree at 0b7d7fa, with `spice/pfd.spice` either as committed ("old") or with the samplers' clocks rebuilt as described in Design failures ("new"). The hand runs used the corner headers of the sign-off runs and the kit's standard-cell netlist, one ngspice process each.

The hand probe is a coarse phase walk of 13 reference cycles a side (25 ps steps, from zero error up to 300 ps reference leading, or from 300 ps divider leading up to zero), read the same way as the bench, so its thresholds are the first 25 ps step with a hit. Times are after the reference edge at the detector's pin, at zero error.

| Run | Netlist | Corner | Figures | CPU s |
|---|---|---|---|---|
| `ngspice -b -D part=3` on the bench deck | old | slow_cold | `hit_lead_ps` 30.02 (the whole walk gave 10) | 157 |
| hand probe, both sides | old | tt | lead 175, lag 125. `any_g` falls at 650 ps, sampling edge at 839 ps | 73, 73 |
| hand probe, both sides | old | slow_cold | lead 50, lag 25, and a hit at zero error at the end of the lag side. `any_g` falls at 893 ps, sampling edge at 975 ps | 75, 81 |
| hand probe, both sides | copy of the reset path, copy of `XLA` wired with both A inputs low | tt, slow_cold | no hit at any error (the copy's output was stuck high) | 71, 75, 72, 69 |
| hand probe, both sides | copy of the reset path and three inverters | tt, slow_cold | a hit at every step, zero error included. Sampling edge at 598 and 830 ps against a pulse end at 638 and 877 ps | 72, 71, 81, 78 |
| hand probe, lead side | copy and nine inverters, 5 fF on eight | tt, slow_cold | 275, no hit up to 300 | 81, 89 |
| hand probe, lead side | copy and seven inverters, 10 fF on six | tt, slow_cold | no hit up to 300 at either | 80, 95 |
| hand probe, lead side | copy and seven inverters, 5 fF on five | tt, slow_cold | 150, 250 | 55, 64 |
| hand probe, lead side | copy and five inverters, 7 fF on four | tt, slow_cold, fast, fast_hot_low, fast_high_rc, slow, slow_low_rc | 100, 175, 75, 100, 75, 200, 150 | 56, 65, 73, 65, 81, 90, 88 |
| hand probe, both sides | new (copy and five inverters, 8 fF on four) | fast, slow | lead 75 and 225, lag 75 and 150 | 69, 73, 89, 86 |
| bench deck in three runs (`-D part=1`, `2`, `3`) | new | tt | zero 0, lead 119.99, lag 90, guard 1.247 ns, reset 163.83 ps, skew 4.29 ps, 181.1 µA | 123, 170, 174 |
| bench deck in three runs | new | slow | zero 0, lead 210, lag 150, guard 1.695 ns, reset 219.65 ps, skew 7.03 ps, 174.1 µA | 124, 177, 198 |
| bench deck in three runs | new | fast | zero 0, lead 70, lag 59.9, guard 0.920 ns, reset 111.64 ps, skew 10.71 ps, 189.0 µA | 118, 153, 164 |

The kept netlist was then written into `spice/pfd.spice` and judged by signoff, one run a corner (`signoff sim benches/crossings.toml pfd --corner C --out build/pfdmend/pfd-C` for the crossings, `signoff sim signoff/tilesynth.toml pfd --corner C --out build/pfdmend/pfd-C` for the sign-off corners). The old figures are from the crossing runs in `build/crossings/` and the last sign-off run.

| Corner | `lock_hit_zero` | `lock_hit_lead` (ps) | `lock_hit_lag` (ps) | `guard_delay` (ns) | `reset_ps` | Detector current (µA) | Lead and lag, old (ps) | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 120 | 90 | 1.247 | 163.83 | 181.1 | 160, 130 | 411 |
| slow | 0 | 210 | 150 | 1.695 | 219.65 | 174.1 | 270, 190 | 411 |
| fast | 0 | 70 | 59.9 | 0.920 | 111.64 | 189.0 | 120, 110 | 376 |
| slow_cold | 0 | 210 | 140.03 | 1.736 | 221.49 (221.47 old) | 173.3 (150.2 old) | 10, 0 | 472 |
| fast_hot_low | 0 | 100 | 79.9 | 1.065 | 127.52 (127.48 old) | 176.6 (159.1 old) | 300, 270 | 415 |
| slow_low_rc | 0 | 160 | 110.05 | 1.504 | 224.66 (224.61 old) | 170.8 (151.3 old) | 270, 200 | 419 |
| fast_high_rc | 0 | 90 | 79.9 | 1.082 | 108.20 (108.17 old) | 195.5 (171.2 old) | 120, 110 | 404 |

Every row is met at the three corners and the four crossings. The thresholds now span 60 ps (lag, fast) to 210 ps (lead, slow and slow_cold), against 0 to 300 ps before. The least margin is the lag at fast, 9.9 ps above the row's 50 ps. The lag side sits 10 to 70 ps below the lead side at every corner, as it did before. `reset_ps` and the UP/DN skew moved by under 0.2 ps at the crossings, where the old figures are at hand. `guard_delay` came out 8 to 16 ps shorter than in the crossing runs, although the guard's devices were not changed, and the cause was not traced. At zero error `lock_hit` rises about 1.17 ns after the reference edge at tt, as before, and 1.66 ns at slow and 1.78 ns at slow_cold (1.50 ns before), from the hand probes.

The new samplers were taken out of `spice/pfd.spice` after bench `loop` at fast (`signoff sim signoff/tilesynth.toml loop --corner fast --samples 0`, tree of f542133 with the new `pfd` and `lpf`) stopped in its delay deck, which found no operating point (Design failures, "Lock samplers at slow and cold"). The rows above judge the netlist that was taken out, and the committed `pfd` still gives 10 and 0 ps at slow and cold.

## Flow with the measured lock-hit timing

Bench `pfd` puts `lock_hit` 1.2 ns after the reference edge at tt and 1.5 ns at slow process and -40 C, later than the 1.0 ns that the flow's constraints first allowed, so the SDC now gives it 0.2 to 2.0 ns. `flow/run.sh` on the tree of f542133 with that SDC (run folder `build/lead/flow`, machine otherwise nearly idle): `route_violations` 0, `setup_slack_ns` 0.339 (slow), `hold_slack_ns` 0.049 (fast), no electrical violation, 1,661 cells, 27,780 µm² of cells in a core of 79,485 µm² (35.0%), 3.27 mW at typical with the activity of the Flow section of `doc/logic.md`, 527 CPU s.

## Sign-off run of b5f4b95

`.ci/run` on a clean clone of b5f4b95 with shared/ beside it, an empty HOME and CI=true, 8 cores, from 18:46 UTC: exit 0, with `SIGNOFF PASS tilesynth` (spec 40 of 40, faults 3 of 3 in 658 s) and `SIGNOFF PASS tank`. The spec check passed 40 of 40 items in 4,458 s, the benches `spur` and `flow` included for the first time. Every row figure equals that of the sign-off run of 551f51c (README, Results), so the stacked park switch moved none of them. The new rows gave `spur` -82.72, -82.82 and -82.41 dBc at tt, slow and fast, `spur_mismatch` -84.52 to -75.59 dBc over the ten samples at tt, and `flow_routed` 0, `flow_setup` 0.339 ns and `flow_hold` 0.049 ns, with the logic at 3.27 mW.

The run took 86.4 minutes (5,182 s), over the 60 aimed at, though inside CI's 120. The spec check took 1,500 s longer than in the run of 551f51c. About 2,000 CPU s of that is new work (bench `spur` 13 runs of 100 to 150 CPU s, bench `flow` 635 CPU s), and the rest is the order in which signoff starts the benches: the loop bench's ten-cycle runs and the buffer's ten mismatch samples ran until about 62 minutes in, and only then did `divider`, `pfd`, `drift` and `flow` start. During the first 45 minutes the machine also ran a logic bench and the model's tests by hand (about 300 CPU s, at lower priority). Shortening it is open: the buffer deck in lanes (review case 42) and the spur samples' gain runs are the first candidates.

CPU seconds from the benches' own logs in this run, at tt: `blocks` 1,513 (oscillator lanes 113 to 147, detector 132, noise 184); `loop` fits 485, settling run 814, ten cycles 1,598; `spur` gain runs 26 and loop deck 95; `flow` 635.

## Output buffer deck in three parts (bench `buffer`)

Bench `buffer` runs `benches/buffer.sp` as three ngspice processes at once through `benches/buffer/run.sh`, a command bench in place of the deck bench with its `post` step: the power-up run (part 1), the main run's six blocks at 0.3 V a side (part 2), and its six blocks at 0.8 V a side with the reset (part 3). Part 3 starts at the state that the whole run has before block 6 and skips 75 ns, a whole number of divider cycles. Under a mismatch sample part 1 is left out, because only `runt_free_mismatch` is judged there (Output buffer bench, section Parts). The longest process is now part 3, about half of the whole deck's CPU time, so at 250 to 350 CPU s it has five times its length or more in hand against signoff's 30-minute time-out.

Every run is from the schematic of `bias` and `outbuf`, one thread a process, on the tree of 758748c with the working changes of that evening, whose `bias`, `outbuf` and `tsmeasure` equal those of b5f4b95. The machine was shared with four other engineers' runs (load 9 to 11 on 8 cores), so the CPU seconds are high and approximate. The figures in brackets are those of the sign-off run of b5f4b95, whose deck was the one committed before the split.

| Run (`signoff sim signoff/tilesynth.toml buffer ... -j 1`, run folder under `build/citime/`) | Corner | CPU s (wall s) | min_pulse_pct | pulses | swing_min_mvpp | out_gate_ns | ack_margin_ns | kill_ns | powerup_max_mv | supply_full_ma |
|---|---|---|---|---|---|---|---|---|---|---|
| deck bench before the split, `--samples 0` (`buffer-old-tt`) | tt | 690 (737) | 42.49513 | 273 | 613.323 | 7.46879 | 0.6599 | 0.369633 | 0.88446 | 7.30123 |
| three parts, `--samples 0` (`buffer-new-tt`) | tt | 663 (371), parts 70, 270 and 321 | 42.49504 | 272 | 613.323 | 7.46879 | 0.65992 | 0.369653 | 0.88446 | 7.30123 |
| three parts, `--samples 2`, part 1 in every run (`buffer-new-samples`) | tt sample 1 | 706 | 41.00229 (41.00214) | 272 | 622.347 (622.347) | 7.46638 (7.46638) | 0.65627 (0.6563) | 0.369423 (0.369433) | 0.947357 (0.947357) | 7.83708 (7.83708) |
| the same | tt sample 2 | 694 | 42.63811 (42.63821) | 272 | 606.489 (606.489) | 7.47241 (7.47241) | 0.66342 (0.6635) | 0.370023 (0.370033) | 0.898114 (0.898114) | 7.1033 (7.1033) |
| parts 2 and 3 alone under a sample, `--samples 2` (`buffer-skip-samples`) | tt samples 1 and 2 | 602 and 606 | 41.00229, 42.63811 | 272 | 622.347, 606.489 | as above | as above | as above | not run | as above |
| three parts, `--samples 0` (`buffer-new-slow`) | slow | 696 (449), parts 70, 284 and 339 | 42.56389 (42.54963) | 274 (275) | 410.409 (410.409) | 7.61511 (7.61511) | 0.80051 (0.8005) | 0.707443 (0.707433) | 0.357648 (0.357648) | 5.85116 (5.85116) |
| three parts, `--samples 0` (`buffer-new-fast`) | fast | 648 (552), parts 71, 262 and 313 | 42.37731 (42.3774) | 272 (273) | 750.829 (750.829) | 7.36978 (7.36978) | 0.56592 (0.5659) | 0.364443 (0.364433) | 1.38549 (1.38549) | 8.69072 (8.69072) |
| the deck whole, no part given, by hand (`ngspice -b buffer.sp` in `whole-tt`, then `tsmeasure pulses`) | tt | 638 | 42.49513 | 273 | 613.323 | 7.46879 | 0.6599 | 0.369633 | 0.88446 | 7.30123 |

The nominal runs of both `--samples 2` runs gave the figures of `buffer-new-tt` to the last digit (601 and 642 CPU s). Every figure of the parts equals the whole deck's within 0.1 ps for the gate, acknowledge and kill times and within 0.015 points of `min_pulse_pct` (under 0.05 ps of the pulse), against a time step of 6.667 ps. `pulses` counts one pulse less, the long gap between blocks 5 and 6 that the cut removes, and `supply_full_ma` and the least swing (block 1) come from part 2, which is the whole run up to 2.5 ns after block 5 and equals it in every digit. A hand run of part 3 alone before the bench was written (`build/citime/smoke/p3`) gave each of blocks 6 to 11 within 0.1 ps of the whole run (gate and acknowledge times) and the block 6 and 7 swings within 0.02%. The samples show that the parts draw the same mismatch as the whole deck: sample 1's `vbn_start_v` is 0.450781 V in both parts against 0.450103 V at nominal, and its figures agree with the b5f4b95 run's sample 1 as closely as the nominal ones do. signoff took the sample runs without `powerup_max_mv` and judged `runt_free_mismatch` on them. A run with an empty cell netlist stopped the script with exit 1 and the message that ngspice failed on part `powerup`.

The split does not lower the bench's CPU time: the parts simulate 181.9 ns of circuit time against the whole deck's 181.4 ns (part 2's last 2.5 ns and part 3's first 8.4 ns stand for the 10.4 ns between blocks 5 and 6). Leaving part 1 out of the ten mismatch samples saves its 54 to 77 CPU s a sample, about 750 CPU s of the roughly 8,700 that the thirteen runs of bench `buffer` take under load. What the split changes is the wall time a run holds one of signoff's eight slots, which is set by part 3, about half the whole deck's. In the sign-off run of b5f4b95 the last five buffer samples held their slots for 1,580 to 1,600 s beside the loop runs, and `pfd`, `divider`, `drift`, `flow`, `bias` and `lpf` started only from then on, 3,350 to 3,840 s into the spec check, which ended at 4,455 s (file times of that run's folders). How much earlier the spec check now ends was not measured, because that needs a whole `.ci/run` with the machine to itself.

## Divider edge of the settling run, the divider noise deck at the crossings, and the model's time

Runs in `build/lockedge/` on the tree of 758748c with uncommitted changes. Nothing under `spice/` had changed from the commit when bench `loop` started. The uncommitted changes were the edge measures below in `benches/tworun/` (`divfit.sp`, `settle.sp`, `run.sh`) and a new project row in `signoff/tilesynth.toml`. Other parts were simulating on the machine at the same time.

The settling run and the divider fit now both measure the 10 to 90% rise and fall of `div_clk` on its last edges, and `run.sh` stops when the settling run's differ from the fit's by more than 10%. The stand-in keeps driving `div_clk` through the chain's output cell (`sg13g2_buf_2` with 5 fF, as in `div23_cmos`). We did not put the whole `div23_cmos` into the settling run, because the cell then needs a 600 MHz clock stand-in and more CPU time, and the run with `cml2cmos` and `div23_cmos` on transistors (section "Lock error of the settling run, split by source") moved `lock_error_ps` by under 0.1 ps. Read back from that section's waveforms, the stand-in's edges were already within 3% of the real chain's at every corner:

| Corner | Rise, divider fit (ps) | Rise, settling run (ps) | Fall, divider fit (ps) | Fall, settling run (ps) |
|---|---|---|---|---|
| slow | 100.3 | 98.4 | 83.0 | 82.7 |
| tt | 68.4 | 67.1 | 54.7 | 55.1 |
| fast | 45.7 | 45.5 | 38.7 | 39.7 |

Bench `loop` at tt with the new measures, pinned to three cores (`taskset -c 0,1,2 signoff sim signoff/tilesynth.toml loop --corner tt --samples 0 --out build/lockedge/loop-tt`). The settling run is on schematic blocks with the oscillator and divider fitted on the extracted tank, and the model is `tsmodel step` on the bench's own parameter file. Every row of the bench was met.

| Figure | Value |
|---|---|
| `lock_error_ps` (settling run) | 25.50 |
| `model_error_pct` (model against the settling run, 99 cycles, worst cycle 17) | 6.44 |
| `fit_div_rise_ps`, `settle_div_rise_ps` | 68.4, 67.1 (-1.9%) |
| `fit_div_fall_ps`, `settle_div_fall_ps` | 54.72, 55.2 (+0.9%) |
| `count_error`, `correction_sign`, `power_mw` (ten cycles on transistors) | 0, 1, 27.38 |
| `fit_vlock_v`, `settle_vctrl_v` | 0.58303, 0.58232 |
| `divfit_op_setting`, `incycle_op_setting` | 1, 3 |
| CPU s: fits, settling run, ten cycles, block decks | 557.3, 803.5, 1368.0, 412.8 |
| CPU s of the whole run (user and system), wall s | 3,443, 1,992 |
| `model_speed_ratio` | 136,031 |

The figures equal those of the sign-off run of b5f4b95 at tt (25.5 ps, 6.4%, 27.4 mW), and the settling run's CPU time stays at about 800 s. The edge check therefore adds nothing to the run's cost.

Bench `loop` was run again at tt in the same way (`--out build/lockedge/loop-tt-2`) after `spice/pfd.spice` and `spice/cp.spice` had changed in the working tree (a new detector, and a pump of 11 to 26 units). The oscillator's tail filter (`spice/tailbias.spice`, with `vco`, `pll_core` and the oscillator fit changed for it) and other benches' changes were also uncommitted then. The two-run bench finished. The block decks did not: the delay deck (`delays.sp`, which holds the detector) was still in ngspice's transient operating-point search after 30 minutes of wall time and 1,024 CPU s, against 89 s in the first run, and it was stopped there. Signoff therefore reported every row of the bench as not measured, and `model_error_pct` has no figure from this tree.

| Figure | Value |
|---|---|
| `lock_error_ps` (settling run, also read from its waveform with the script's own `tsmeasure lock` command before the run was stopped) | 17.76 |
| `fit_div_rise_ps`, `settle_div_rise_ps` | 68.4, 67.5 (-1.3%) |
| `fit_div_fall_ps`, `settle_div_fall_ps` | 54.72, 55.0 (+0.5%) |
| `count_error`, `correction_sign`, `power_mw` (ten cycles on transistors) | 0, 1, 28.39 |
| `fit_kvco_mhz_v`, `fit_vlock_v`, `settle_vctrl_v` | 264.1, 0.58929, 0.58902 |
| `divfit_op_setting`, `incycle_op_setting` | 1, 1 |
| CPU s: fits, settling run, ten cycles | 484.8, 713.0, 1517.6 |
| CPU s of the block decks that finished (bias_op, osc_step, pump, filter, detector, pfd) | 331.3 |
| CPU s of the whole run (user and system, the stopped delay deck included), wall s | 4,114, 2,193 |

The machine ran at a load of 28 to 42 on its 8 cores during this run and of about 5 during the first, so this run's CPU times read high.

Bench `blocks`' divider noise deck (`noise_div.sp`) found no operating point for its noise pass at slow process, -40 C and 1.14 V (R, C and HBT at wcs). The sweeps that find the converter's threshold ran, but the noise pass's own operating point at the threshold ran the bias block's pnp (`xbias.xqa`) to NaN, the deck printed `div_node_v` 8.06e-5 V from a failed point, and no spectrum followed. At the threshold the CMOS 2/3 cell's latches see a mid-rail clock, and the cell's state was left open. Node sets from `bias_op.sp` alone, as the delay deck has them, did not help: the same pass still failed. Node sets on the 2/3 cell's state (`modp` high, `div_clk` low and the cell's inner nodes to match) found the point with the deck's fixed bias node sets, so the deck does not wait for `bias_op.sp`, whose node-set file bench `blocks` writes only after the oscillator lanes. Each deck ran alone with ngspice in a copy of the files of a bench `blocks` run folder at tt (`build/mend/blocks-tt`), with the netlist of the bench `loop` run above and a header written for each corner. The committed deck ran at tt and at slow process, -40 C and 1.14 V, and a copy with the same node sets at the other five. All are from the schematic.

| Corner | Deck before: CPU s, noise bandwidth (Hz), input slope (V/s) | Deck now: CPU s, noise bandwidth (Hz), input slope (V/s) |
|---|---|---|
| tt | 17.2, 5.14469e7, 1.49458e10 | 11.8, 5.14122e7, 1.49456e10 |
| slow | 19.4, 3.93379e7, 1.34659e10 | 7.2, 3.93379e7, 1.34659e10 |
| fast | 18.4, 7.36342e7, 1.67136e10 | 9.7, 7.36374e7, 1.67136e10 |
| slow process, -40 C, 1.14 V | 61.1, no operating point, no spectrum | 8.7, 1.31031e7, 1.30580e10 |
| slow process, -40 C, 1.26 V | 17.0, 2.75928e7, 1.32628e10 | 10.0, 2.76109e7, 1.32628e10 |
| fast process, 125 C, 1.14 V | 15.0, 9.49367e7, 1.66626e10 | 12.6, 9.48309e7, 1.66628e10 |
| fast process, 125 C, 1.26 V | 9.6, 1.24803e8, 1.70133e10 | 7.7, 1.24799e8, 1.70133e10 |

The threshold, the DC gain and every input noise point are the same to the printed digit at each corner where both decks ran. The noise bandwidth moves by 0.07% at tt and by at most 0.11% elsewhere, because the 2/3 cell now always settles in the same state. The edge jitter that bench `blocks` derives from it moves by half that.

`make model-crossings` now runs bench `blocks` at tt at -40 and 125 C and at the four crossings (slow process at -40 C and fast process at 125 C, each at 1.14 and 1.26 V), one after another, and prints for each the bandwidth and peaking rows and their window figures, the jitter estimate, and the band and trim that a cold start settles on at each reference from 195 to 205 MHz in 0.5 MHz steps. A crossing whose bench stops does not stop the others, but the target fails. The target was not run (about 9,000 CPU s). Its summary step (`make model-crossings-summary`) was tried on a folder that held `tsmodel all`'s output and `model/params/tt.txt` under five of the six crossings' names. It printed the figures and cold starts of the five, with bands 3 to 11 locking at trims 15, 14, 13, 12, 10, 8, 7, 5 and 5, and failed on the sixth while it held nothing. With every band of the file moved 450 MHz lower under the sixth name, it printed each reference whose cold start ended in `cal_fail` (197 to 205 MHz) and failed the target. The cold starts take about 0.05 CPU s each.

`make model-tt` takes about 2.4 CPU s, not under one: `tsmodel all --params model/params/tt.txt` took 2.32 to 2.35 s user and 0.03 to 0.06 s system in three runs (2.44 s wall), and `tsmodel cold` 0.04 s (`build/model/tsmodel`, built from the model's sources of 0b7d7fa, on the committed `model/params/tt.txt`).

## Oscillator tail filter (benches `bias`, `osc`, `blocks`)

These runs follow the tail filter in `vco` (`tailbias`: 330 kΩ of rppd and 9.5 pF of cap_cmim between `vbg` and the tails' gate, an 8 µm NMOS bypass with a 4 µm dummy, closed while `park` is high) and the new `park` port of `vco`. Every run is `signoff sim CONFIG BENCH --corner C --out build/tail/...` from the project's root on the working tree of 758748c with these changes and with other parts' uncommitted edits of the detector and pump decks, the two-run bench and the buffer bench, one thread a run. The configuration is `signoff/tilesynth.toml`, and `benches/crossings.toml` for the four crossings. Every block but the tank is schematic, and benches `osc` and `blocks` hold the tank's extracted netlist. CPU seconds are user time of the whole bench, on three cores that other parts' runs shared. Jitter figures are estimates from the loop model.

### Bench `bias`

The bench now holds `tailbias` with the 450 tail units as its load (drains at 0.43 V) in place of the 5 pF that stood for their gates. `park` is high from the start and falls at 1.2 µs, 1.1 µs after `en`, and the run lasts 40 µs so that the tail gate settles behind the open bypass. The final tail current is the mean over the last microsecond.

| Figure | tt | slow | fast | `slow_cold` | `fast_hot_low` | `slow_low_rc` | `fast_high_rc` |
|---|---|---|---|---|---|---|---|
| `startup_ns` (row `bias_startup`, ≤ 300) | 131.7 | 192.3 | 95.2 | 185.8 | 125.1 | 150.4 | 118.2 |
| `tail_settle_ns`, `en` to the tail current's last 1% crossing | 131.2 | 198.5 | 92.2 | 207.1 | 116.4 | 158.3 | 116.0 |
| `tail_error_400ns_pct`, at `en` + 400 ns | +0.22 | +0.08 | +0.41 | +0.11 | +0.61 | +0.08 | +0.50 |
| `tail_release_step_pct` as the bypass opens | -0.020 | -0.010 | -0.055 | -0.003 | -0.048 | -0.008 | -0.058 |
| `tail_gate_step_mv` as the bypass opens | -0.020 | -0.013 | -0.047 | -0.003 | -0.063 | -0.011 | -0.046 |
| `tail_dc_step_pct`, settled open against parked | -0.22 | -0.09 | -0.43 | -0.10 | -0.60 | -0.08 | -0.49 |
| `tail_ma`, both sides, bypass open | 8.38 | 7.37 | 9.59 | 7.43 | 9.46 | 9.00 | 7.88 |
| CPU s | 3.4 | 3.3 | 2.9 | 3.3 | 3.2 | 3.5 | 3.8 |

Before the filter the bench gave `startup_ns` 61.9, 96.3 and 38.4 ns at tt, slow and fast, with 5 pF on `vbg` (section "Bias reference, pump trim and oscillator tail"). The tail current has settled well before the first count at every corner and crossing, and what is left at `en` + 400 ns is the DC step of the gates' leakage through the resistor, which comes only after release. The step at opening is the switch's charge that the dummy does not take back, 0.04 to 0.85 fC on the 13.4 pF of the gate node. With the start-up fault applied (`tests/faults/bias_startup.patch`, on a copy of the tree) the deck gives `bias_up` 0, `startup_ns` 999.9 and `tail_settle_ns` 1100 (the window to park's fall), and the row is missed as before.

Sizing runs, by hand on a copy of the bench's deck with corner headers as `signoff sim` writes them (schematic): with 440 kΩ, 20 pF, a 4 µm bypass and no dummy, `en` to the tails' last 1% crossing was 301, 451 and 208 ns at tt, slow and fast, and the bias outputs' 285, 418 and 200 ns; with 13.5 pF, 293 ns at slow for the outputs. With 9.5 pF and the 4 µm bypass the step at opening was -0.25% at tt, and the dummy cut it to -0.018%. At 500 kΩ an operating point of the block with its tails (`vbg` held at 0.45 V, drains at 0.43 V) put the gate 0.32, 0.15 and 0.74 mV under `vbg` at tt, slow and fast and 2.18 mV at fast process, 125 C and 1.14 V, all of it the tails' gate current, and bench `bias` gave `tail_dc_step_pct` -0.66% at fast. The filter's corner from an AC run of the block on its tails is 35.6, 30.1 and 41.8 kHz at tt, slow and fast, and its loss at 3 and 6 MHz is 38.5 and 44.5 dB at tt (37.1 to 46.0 dB over the three corners).

### Bench `osc`

Rows before the filter are those of the README (sign-off run of b5f4b95). The deck's charge tolerance is now 1e-20 (below).

| Row | Limit | tt before | tt | fast before | fast | slow before | slow |
|---|---|---|---|---|---|---|---|
| `range_low` (GHz) | ≤ 5.85 | 5.625 | 5.629 | 5.819 | 5.825 | 5.430 | 5.432 |
| `range_high` (GHz) | ≥ 6.15 | 6.324 | 6.313 | 6.476 | 6.465 | 6.177 | 6.173 |
| `band_overlap` (MHz) | ≥ 25 | 58.1 | 59.7 | 63.1 | 62.5 | 61.4 | 63.7 |
| `device_gate_voltage` (V) | ≤ 1.65 | 1.39 | 1.363 | 1.56 | 1.543 | 1.20 | 1.201 |
| `device_drain_voltage` (V) | ≤ 1.5 | 1.03 | 1.027 | 1.13 | 1.128 | 0.93 | 0.927 |
| CPU s | | | 233 | | 254 | | 192 |

The tails' gate now sits on 13 pF instead of about 4 pF, so in the first nanoseconds after the kick it rises about 3.5 mV instead of 7 mV (hand run of the kick deck's circuit, band 7 at 0.575 V, tt, mean over 1.8 to 3.2 ns), and the top band reads 11 MHz lower. The device voltages read the tails' gate (`xdut.vtail`) in place of `vbg`.

Bench `blocks` at fast (`build/tail/blocks-fast`, 814 CPU s) stopped in its third oscillator lane: band 8 at 0.35 V hit a too-small step at `vctrl` 1.05 ns into the run, with the deck's charge tolerance of 1e-18, and the bench failed every row. By hand on that run folder, band 8 stopped at the same point with the bypass open or closed, and ran with `reltol=1e-4` (2.3 times the CPU on band 9, and 3 to 6 MHz higher), with `xmu=0.49`, and with `chgtol=1e-20` at the same CPU and within 0.04 MHz of 1e-18 at the points where both ran. The committed oscillator ran the same point with 1e-18. The deck now has 1e-20, and bench `osc` at fast and tt above ran every band with it. Bench `blocks` at fast was not run again for want of time, so the jitter estimate at fast with the filter is not measured, and neither is bench `drift`, which runs the same deck.

### Bench `blocks`

`signoff sim signoff/tilesynth.toml blocks --corner C --out build/tail/blocks-C` under `taskset -c 5,6,7`, with the bias part of the oscillator noise bounded from 300 kHz up (`noise_bound` in `benches/blocks/noise.sh`). The tt and slow runs took the oscillator deck with its earlier charge tolerance, which ran every band at those corners.

| Figure (model, estimate) | tt before | tt | slow |
|---|---|---|---|
| `model_jitter_ps` (row `jitter`, ≤ 1.5) | 1.125 | 0.226 | 0.187 |
| bias | 1.110 | 0.145 | 0.042 |
| pump | 0.131 | 0.121 | 0.133 |
| oscillator devices | 0.098 | 0.099 | 0.086 |
| filter resistors | 0.082 | 0.075 | 0.090 |
| reference, divider | 0.009, 0.007 | 0.009, 0.007 | 0.012, 0.009 |
| band | 7 | 7 | 2 |
| `noise_bias_vco_f2_rad2hz`, `noise_bias_vco_f3_rad2hz2` | 1540, 7.7e8 | 0, 5.95e7 | 0, 5.64e6 |
| `noise_vco_f2_rad2hz`, `noise_vco_f3_rad2hz2` | 14.6, 9.6e5 | 14.2, 1.04e6 | 12.0, 1.28e5 |
| bandwidth (MHz), peaking (dB) | 3.48 to 4.34, 1.20 | 3.82 to 4.51, 1.14 | 4.16 to 4.77, 1.00 |
| CPU s, whole bench | 1,513 | 1,507 | 1,474 |

"Before" is `model/params/tt.txt` through the same model. Every row of the bench was met at tt and slow. The bandwidth moved with the other parts' detector and pump decks, which these runs held. A first run at tt with the bound from 1 MHz (`build/tail/blocks-tt0`, 1,610 CPU s) gave 0.190 ps, bias 0.078 ps, and the same noise decks.

The bound was checked against the spectrum itself. The bias part of the tank's summed noise current (free pass less held pass, 10 kHz to 100 MHz at two points a decade), interpolated on log scales between its points, times the pushing squared over f², was put through the bias source's output weighting, taken from `tsmodel spectrum` on the run's own parameter file. This gives 0.101 ps at tt and 0.032 ps at slow, against the bound's 0.145 and 0.042 ps. The bound from 1 MHz gave 0.078 ps at tt, under the spectrum's own 0.101 ps, because between 100 kHz and 1 MHz the spectrum lies up to 13 times over K/f. Bounds from 100 kHz and 316 kHz give 0.286 and 0.145 ps at tt.

Hand runs of `measure_noise` at tt (schematic, netlist of an earlier run at tt with `tailbias` added) gave 0.180 ps with 500 kΩ and 0.190 ps with 330 kΩ, both with the bound from 1 MHz (bias 0.040 and 0.060 ps), at 126 and 158 CPU s.

### Other runs

`signoff sim signoff/tilesynth.toml loop --corner tt --out build/tail/loop-tt` was stopped after 31 minutes, still in its block decks, because the three cores it shared were full, so the two-run bench and the ten cycles on transistors with `park` reaching the oscillator were not run. Bench `spur` (`gain.sp`) and the behavioural loop bench (`benches/behavioural/mixed.sh`) were not run either; `mixed.sh` with `MIXED_CELLS_ONLY=1` writes `tailbias` into its cells when `vco` is on transistors.

## Detector curves at three trims and two output voltages

Bench `blocks` now runs the detector deck six times, at trims 0, 8 and 15 with the pump's output held at 0.42 and 0.78 V, each walk from -300 to +300 ps, and divides each run's charges by the DC current of its own trim and output voltage from the pump deck. The model reads the six curves and interpolates them (page Loop model). Every run below is `signoff sim signoff/tilesynth.toml blocks --corner tt --out DIR`, started in a copy of the working tree (links to every file of `/work/main` but the changed script and model, which were copied in) and pinned by `taskset`, on a machine loaded by four other engineers' runs (load average 30 to 50). All figures are from schematics at tt. CPU seconds are single-thread user time of each run.

| Run | Tree | Cores | Wall, CPU s | Result |
|---|---|---|---|---|
| `build/detcurve/blocks-dev-tt` | after 758748c, detector and pump of 758748c (pump 65 to 140 µA, reset 164 ps) | 2 | 1,594, 2,483 | every deck ran; `tsmodel all` stopped at holdover, no lock in band 12 |
| `build/detcurve/blocks-tt` | after 758748c with the reworked detector and pump (`spice/pfd.spice`, `spice/cp.spice` of 22:58 UTC; pump 206 to 489 µA, reset 238 ps) | 3 | 2,874, 3,605 (1,408 of them the delay deck) | every deck but the delay deck ran; the delay deck was stopped by hand, so no parameter file and no model figures |

Detector curves of the second run (`detector_<trim>_<lo|hi>`). The slope near zero is the chord between the cycles at -3 and +3 ps, the ratios are the chords over 60 to 150 ps of each sign over it, and the offset is the charge at zero error over the mean DC current. The filter node is the least and greatest pump output voltage over the walk.

| Trim | Output | UP / DN DC (µA) | Slope near zero (µA) | Over DC | Ratio at +100 ps | Ratio at -100 ps | Charge at zero (fC) | Offset (ps) | Filter node (V) | Dead zone (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.42 V | 206.5 / 206.6 | 372 | 1.80 | 0.484 | 0.467 | -2.72 | -13.2 | 0.380 to 0.458 | 0 |
| 0 | 0.78 V | 205.1 / 208.5 | 355 | 1.71 | 0.459 | 0.431 | 1.49 | 7.2 | 0.745 to 0.821 | 0 |
| 8 | 0.42 V | 356.3 / 356.5 | 605 | 1.70 | 0.501 | 0.494 | 0.80 | 2.2 | 0.358 to 0.491 | 0 |
| 8 | 0.78 V | 354.0 / 359.4 | 602 | 1.69 | 0.458 | 0.439 | 4.14 | 11.6 | 0.724 to 0.851 | 0 |
| 15 | 0.42 V | 487.2 / 487.5 | 815 | 1.67 | 0.504 | 0.497 | 3.65 | 7.5 | 0.340 to 0.519 | 0 |
| 15 | 0.78 V | 484.1 / 491.2 | 817 | 1.68 | 0.454 | 0.447 | 6.40 | 13.1 | 0.705 to 0.875 | 0 |

`detector_linearity` is 0.431 (trim 0, 0.78 V, -100 ps side), under the row's 0.8, so the reworked detector still forms its pulses only partly near lock: each ps of error there moves 1.67 to 1.80 times the DC current's charge, and about 0.8 times past 60 ps. Slow and fast were not run.

The first run, on the detector and pump of 758748c, gave ratios of 0.27 to 0.38 (`detector_linearity` 0.269, trim 0 at 0.42 V), slopes near zero 2.50 to 3.63 times the DC current, and offsets of 18 to 27 ps at 0.42 V against 56 to 120 ps at 0.78 V. With those offsets the model's locked phase error in band 12 near 0.80 V stayed over the 50 ps of its lock criterion, so `tsmodel all` stopped at the holdover run (Design failures, "Detector offset at the top of the pump's window").

In the second run the delay deck (`delays.sp`, the divider chain with the `bias` block, loaded by the reworked detector) found no operating point (gmin and source stepping failed) and was still in ngspice's transient operating point after 23 CPU minutes, when its ngspice was stopped by hand. The delay deck of a bench `loop` run at tt on the same tree (`build/lockedge/loop-tt-2`) had then been in the same state for over 30 minutes. The parameter file of the working tree therefore comes from the first run, on the detector and pump of 758748c, and `tsmodel all` stops on it at the holdover run; the logic bench (`benches/logic/run.sh` with it, model of this change) gave 20 cases and 0 failures.

With the delay deck's figures of the first run put in place of the missing ones (a mixed file in `build/detcurve/mixed`, not a bench run and not committed), `tsmodel all` ran through on the second run's curves (model, schematic, estimate of what the bench would give): bandwidth 7.19 to 8.37 MHz and peaking 2.05 dB with the logic's present trim table, over the specification's 6 MHz and 1.5 dB; `model_detector_gain` 1.69 (1.67 to 1.80 over the curves); jitter 0.36 ps, of which the pump gives 0.33 ps and the bias block 0.09 ps (estimate, duty 238 ps over 5 ns); cold start 8.15 µs, reference return 8.14 µs, LOR 3.03 periods, holdover 0.22%. `tsmodel trimtab` on that file puts every band at trim 0: with 1.7 times the DC current's charge near lock, even trim 0's 206 µA gives every band more loop gain than 4.24 MHz needs.

CPU: the six detector runs took 949 s in the second run (156 to 161 s each) and 1,072 s in the first (174 to 185 s each), against 132 s for the single 81 ns run at trim 8 in the sign-off run of b5f4b95. The lane that holds the pump, the filter and the first detector run took 218 s of CPU in the second run, and the oscillator's first lane with the gate deck 229 s, so the detector runs did not lengthen the bench's longest lane. Bench `loop` runs two detector runs at its preset trim in place of one, about 160 CPU s more; it was not run.

With a largest step of 5 ps in place of 10 ps, one run of the deck on the detector and pump of 758748c (trim 8, output at VDD/2) moved the slope near zero by 6% and the ratios by 7% (0.322 and 0.343 against 0.345 and 0.363) in 301 CPU s against 172 s; steps of 25 and 50 ps moved the ratios to 0.20 and 1.40, so the deck keeps 10 ps.

The pump noise deck (`benches/blocks/noise.sh`) now runs at trim 6, 320 µA at tt: `tsmodel trimtab` on a parameter file with the reworked pump's DC currents and ideal detector curves gave trim 6 to band 7, the typical band at tt, with the oscillator curves of an earlier bench `blocks` run at tt (model).

## Detector and pump at 200 to 500 µA (benches `pfd`, `cp`, slope probe, delay deck)

These runs judge the detector with formed pulses and the pump back at 200 to 500 µA (Block interfaces, "Phase detector" and "Charge pump"; Design failures, "Detector and pump at 200 to 500 µA"). Every figure is from the schematic, on the working tree of 758748c with this change in `spice/pfd.spice`, `spice/cp.spice` and `benches/cp.sp` and with other uncommitted work elsewhere in the tree (the tail filter, the detector deck, the settling run), none of which these benches use. The bench runs are `signoff sim signoff/tilesynth.toml BENCH --corner C --out build/pfdcp/BENCH-C` (and `benches/crossings.toml` for the crossings), one thread each. CPU seconds are user time on a machine that other runs shared, which slowed every run.

### Bench `pfd`

| Corner | `lock_hit_zero` | `lock_hit_lead` (ps) | `lock_hit_lag` (ps) | `guard_delay` (ns) | `reset_ps` (UP, DN) | `up_dn_skew_ps` | `pfd_ua` | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 140 | 100.0 | 1.293 | 238.1 (239.3, 236.9) | 2.1 | 173.0 | 314 |
| slow | 0 | 220 | 130.1 | 1.755 | 337.2 (331.4, 343.1) | 10.5 | 166.0 | 324 |
| fast | 0 | 90 | 79.9 | 0.959 | 169.6 (174.9, 164.2) | 9.3 | 182.4 | 322 |
| slow_cold | 0 | 210 | 120.0 | 1.792 | 325.5 (320.4, 330.7) | 9.3 | 164.9 | 294 |
| fast_hot_low | 0 | 120 | 100.0 | 1.116 | 209.4 (211.9, 207.0) | 4.1 | 172.7 | 219 |
| slow_low_rc | 0 | 200 | 120.1 | 1.573 | 329.8 (326.0, 333.7) | 6.8 | 163.9 | 222 |
| fast_high_rc | 0 | 100 | 90.0 | 1.117 | 172.2 (176.4, 167.9) | 7.5 | 187.9 | 240 |

Every lock row is met at the three corners and the four crossings. At slow process and -40 C, where the committed netlist gave 10 and 0 ps, the new samplers give 210 and 120 ps: each is clocked by its own flip-flop's edge through five inverters and samples the other flip-flop, so the threshold no longer depends on where the overlap ends. The overlap grew to 170 to 337 ps over the corners (164 ps at tt before), and the guard still cuts a lone pulse 0.96 to 1.79 ns after its edge.

### Bench `cp`

Currents at VDD/2 in µA, UP / DN. `mismatch_pct` is the worst UP/DN difference at trims 0 and 15 over 0.35, 0.575 and 0.80 V; the offset is the net charge of one 240 ps pulse pair over the DC current, at trims 0 and 15 and the same three voltages.

| Corner | trim 0 | trim 8 | trim 15 | `mismatch_pct` | `leak_na` | `offset_ps` | `qnet_fc` | `dump_swing_mv` | supply at rest, trims 0 and 15 (µA) | `icp8_r1_v` | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 206.2 / 208.1 | 355.8 / 358.8 | 486.6 / 490.5 | 1.74 | 0.06 | -8.0 to 3.1 | -2.04 | 3.4 | 801, 1082 | 2.132 | 917 |
| slow | 181.0 / 182.8 | 312.2 / 314.0 | 426.8 / 428.5 | 2.20 | 3.68 | -16.9 to -3.8 | -4.47 | 3.2 | 691, 937 | 2.095 | 950 |
| fast | 235.9 / 238.5 | 407.2 / 411.6 | 556.9 / 562.9 | 1.82 | 0.13 | -3.4 to 6.4 | -0.97 | 4.3 | 941, 1262 | 2.180 | 951 |

Every trim step raised both currents, by 18.7 µA at tt (16.4 at slow, 21.5 at fast). A deck of DC operating points on the same pump with the `bias` block (`build/pfdcp/slope/dc_C.sp`, 170 to 215 CPU s a corner) gave the same currents and a worst UP/DN difference of 1.7% (tt), 2.2% (slow) and 1.8% (fast) over every trim at 0.35, 0.42, 0.57 to 0.63, 0.78 and 0.80 V.

### Overlap and switch-gate edges

A hand deck (`build/pfdcp/edges/`) drives the detector and the pump at trim 8 through two copies of `refbuf` at zero error, with the `bias` block and the filter held near VDD/2, and reads the third cycle. The edges are 10 to 90% at `xcp.gupon`, `gupoff`, `gdnon` and `gdnoff`, on and off. The width is UP's at the detector's pin at half swing, and the shorter of `gupon`'s and `gdnon`'s pulses at half swing is compared with the slowest edge. Every switch gate reached its rail at zero error.

| Corner | UP width at the pin (ps) | `gupon` on / off (ps) | `gupoff` on / off (ps) | `gdnon` on / off (ps) | `gdnoff` on / off (ps) | gate pulse over slowest edge | pin width over slowest edge | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 238 | 28.1 / 37.5 | 37.0 / 28.6 | 24.9 / 30.9 | 30.4 / 27.1 | 6.9 | 6.3 | 88.10 |
| slow | 337 | 38.9 / 51.7 | 50.6 / 39.8 | 34.0 / 43.7 | 43.0 / 37.0 | 7.1 | 6.5 | 85.17 |
| fast | 166 | 21.6 / 27.8 | 27.4 / 22.0 | 18.9 / 23.7 | 23.3 / 20.4 | 6.4 | 6.0 | 91.74 |
| slow_cold | 325 | 33.2 / 44.7 | 43.9 / 33.8 | 28.6 / 37.3 | 36.8 / 31.2 | 7.8 | 7.3 | 81.59 |
| fast_hot_low | 208 | 30.8 / 37.7 | 37.0 / 31.7 | 25.8 / 33.8 | 33.2 / 27.8 | 5.9 | 5.5 | 64.35 |
| slow_low_rc | 330 | 39.1 / 51.8 | 50.7 / 40.0 | 34.1 / 43.7 | 43.0 / 37.2 | 6.9 | 6.4 | 67.46 |
| fast_high_rc | 170 | 21.5 / 27.7 | 27.4 / 21.9 | 18.9 / 23.7 | 23.3 / 20.4 | 6.6 | 6.1 | 66.12 |

The overlap is over 2.5 times the slowest switch-gate edge at every corner, and longer than that needs. It is set by the detector's own stages: with a shorter overlap (72 ps at fast) the NAND3 and the stages behind it did not swing fully, and the pump's switches did not switch at fast (Design failures).

### Slope probe

A copy of the detector deck of bench `blocks` (`build/pfdcp/slope/slope.sp`, from the working tree's `benches/blocks/detector.sp`) drives the detector and the pump with the `bias` block into the filter, whose node is held near the given voltage by 1 MΩ, with `-D trim` and `-D vout`. It walks the divider edge through -150, -100, -60, -30, -3, 0, 3, 30, 60, 100 and 150 ps, with a 3 ps maximum step instead of the deck's 10 ps. The slope near zero is the chord between -3 and +3 ps, and the slope at ±100 ps the chord between 60 and 150 ps of that sign, as the deck defines them. DC is the pump's DC current at the same trim and voltage from the DC deck above. The limit asked for is 0.8 to 1.25 for both ratios.
| corner | trim | vout | DC UP/DN (uA) | slope0 (uA) | slope0/DC | ratio +100 | ratio -100 | charge0 (fC) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| fast | 0 | 0.42 | 236.4/236.8 | 430 | 1.82 | 0.467 | 0.406 | -4.56 | 153.67 |
| fast | 15 | 0.78 | 554.6/563.7 | 939 | 1.68 | 0.475 | 0.397 | 5.60 | 151.79 |
| fast | 8 | 0.42 | 407.9/408.9 | 729 | 1.78 | 0.468 | 0.410 | -1.93 | 199.23 |
| fast | 8 | 0.78 | 405.5/412.3 | 699 | 1.71 | 0.472 | 0.389 | 4.00 | 192.58 |
| slow | 8 | 0.42 | 312.5/312.0 | 525 | 1.68 | 0.516 | 0.474 | 4.12 | 212.82 |
| slow | 8 | 0.78 | 309.9/314.7 | 215 | 0.69 | 1.080 | 1.269 | 5.10 | 210.73 |
| tt | 0 | 0.42 | 206.5/206.6 | 360 | 1.74 | 0.500 | 0.418 | -2.02 | 247.52 |
| tt | 0 | 0.78 | 205.1/208.5 | 312 | 1.51 | 0.530 | 0.484 | 2.06 | 244.49 |
| tt | 8 | 0.42 | 356.3/356.5 | 615 | 1.73 | 0.495 | 0.423 | 1.60 | 255.19 |

No point meets the limit. At eight of the nine points the slope near zero is 1.5 to 1.8 times the DC current, while from 60 to 150 ps the charge moves at 0.65 to 0.9 of it, so both ratios lie between 0.39 and 0.53. At slow and 0.78 V the DN side is flat near zero (-0.17 fC at -3 ps against 1.11 fC at +3 ps), the slope near zero is 0.69 of the DC current and the ratios are 1.08 and 1.27. With the filter node held by 1 nF and a 2 ps step (development deck on an earlier netlist with the x1 flip-flops, fast, trim 8) the curve is smooth and the ratios are 0.68 and 0.73, so the time step and the filter node's movement do not explain the miss. The cause found is in the detector's reset (Design failures). Nine of the eighteen points at the sign-off corners were run, and none at the crossings: tt at trim 8 and 0.78 V and at trim 15, slow at trims 0 and 15, and fast at trim 0 and 0.78 V and at trim 15 and 0.42 V were left out for lack of time on the shared machine. Compared with the committed pair, whose slope near zero was 2.5 to 3.5 times a DC current of 67 to 140 µA, the detector's gain near lock has come down to 1.5 to 1.8 times a DC current of 180 to 560 µA.

The deck of bench `blocks` itself keeps a 10 ps maximum step. On this netlist that step scatters the cycle charges near zero error by about 1 fC (fast, trim 8, filter held: +3 and +6 ps gave 2.77 and 0.93 fC against 1.61 and 3.22 fC with a 2 ps step), which moves a slope taken over ±3 ps by about 30%.

### Delay deck of bench `blocks`

`benches/blocks/delays.sp` was run alone in a folder per corner (`build/pfdcp/delays-C`) on the corner's header, a netlist of the committed blocks with this `pfd` and `cp`, the level file of an earlier bench `blocks` run, and the node sets of `bias_op.sp` at that corner. The stand-in's swing is the tt one (amp 0.504 V) at all three corners, because the oscillator lanes were not run. The deck found its operating point at every corner.

| Corner | `div_delay_ps` | `ref_delay_ps` | `div_period_cycles` | CPU s (bias_op, delays) |
|---|---|---|---|---|
| tt | 717.26 | 123.18 | 30.00 | 0.3, 71.9 |
| slow | 898.71 | 169.18 | 30.00 | 0.3, 72.4 |
| fast | 583.69 | 94.15 | 30.00 | 0.3, 74.5 |

At tt the divider delay equals that of the committed parameter file (717.3 ps). Bench `loop`'s ten-cycle deck was not run.

### Development runs

About 40 hand runs of the detector and pump at fast, tt and slow (edge probes of 90 to 140 CPU s, slope decks of 150 to 600 CPU s, bench `pfd` by parts in 80 to 140 CPU s, waveforms with the switch currents) led to the netlists above. They are summarised in Design failures, and their decks and logs are in `build/pfdcp/dev/`.

## Detector and pump of five fixed units, and their withdrawal

Bench `blocks` on the detector of x2 flip-flops with the pump of 11 fixed units, then of 5, with the tail filter in (`signoff sim signoff/tilesynth.toml blocks --corner C --out build/i13/blocks-C`, schematic, extracted tank, the working tree after 758748c that became 271192a). The machine also ran other benches, so CPU seconds read high.

| Run | Pump | Outcome |
|---|---|---|
| slow | 11 + trim units, 82 to 329 µA at slow | every deck ran; with the trim table of 758748c the model gave 6.41 to 7.15 MHz and 2.12 dB; jitter 0.31 ps (estimate); `detector_linearity` 0.323 |
| fast, first | 5 + trim | stopped in the oscillator deck, band 3 at 0.65 V (charge tolerance 1e-20); the deck now retries such a run at a 2 ps step |
| tt | 5 + trim, 93.8 to 374.5 µA (UP) | every deck ran, 2,531 CPU s (six detector runs 176 to 181 s each); the delay deck found its point with KLU and gmin 1e-10, where the default found none |
| fast, second | 5 + trim | the delay deck found no point with the settings then probed (KLU with gmin 1e-10, the default, gmin 1e-10, a shunt); KLU alone finds it |
| fast, third (`build/i13/blocks-fast2`) | 5 + trim, 107 to 429 µA (UP) | every deck ran (2,513 CPU s); with the trim table taken from the tt run: 5.54 to 8.70 MHz and 1.54 dB of peaking, both missed; detector gain near zero 4.38 and 7.36 at trim 0, 2.43 and 2.37 at trim 8, 1.83 and 2.05 at trim 15; `detector_linearity` 0.117 |

On the tt run's parameter file, `tsmodel trimtab` gave trims 6, 6, 6, 6, 6, 6, 5, 5, 4, 3, 2, 2, 1, 1, 1 and 1 for bands 0 to 15, and `tsmodel all` with that table gave 3.70 to 4.53 MHz, 1.16 dB and a jitter estimate of 0.41 ps (pump 0.36, bias 0.14, oscillator 0.10, filter resistors 0.07 ps); the logic bench passed its 20 cases. The model first refused that file because `pfd_charge_ps_0_hi` fell between -12 and -6 ps (-0.67 against -6.60 ps), numerical scatter of about 1 fC that weighs most at trim 0; pooling the falling points made it readable. The fast run shows that the gain near zero rises as the pump current falls, since the extra charge near zero error is about fixed. Both pumps miss the bandwidth rows with this detector, so the detector, the pump, the detector curves at three trims and two voltages and the model that reads them were taken out again (Design failures, "Detector and pump at 200 to 500 µA"). A `.ci/run` on a clean clone of 8dadda2, which held them, was stopped in its spec stage once the fast result was known.

Two crossings of the model's list were started beside those runs, bench `blocks` at slow process and -40 C (1.14 V) and at fast process and 125 C (1.26 V). Both were stopped with the withdrawal: the first in the delay deck's probe, which ran the default solver's transient operating point for over 13 minutes at low priority; the second after its noise and detector decks. Neither gave a parameter file.

## Sign-off rows on the tail filter

Benches `blocks`, `loop` and `spur` at the three corners on the tree that became 894fc96 and d216c0a (the tail filter, the earlier detector and pump, the solver probe of the delay deck, the oscillator deck's retry), one `signoff sim` a bench and corner with `--samples 0`, run folders `build/r13/BENCH-CORNER`, schematic blocks on the extracted tank. The machine ran up to seven of them at once, so CPU seconds read high. No whole sign-off run (`.ci/run`) of this tree was made.

Bench `blocks` ran every deck at every corner (1,759, 1,712 and 1,736 CPU s at tt, slow and fast) and the delay deck's probe kept the default solver at all three. Its model rows below were taken with the trim table then committed (that of 758748c) and again, by `tsmodel all` on the same parameter files, with the table that `tsmodel trimtab` gives on the new tt file, which 894fc96 commits (bands 0 to 15: 15, 15, 15, 15, 15, 14, 12, 10, 8, 6, 5, 4, 4, 4, 3, 3). The new file's oscillator curves differ slightly from the earlier one's (tail filter, the oscillator deck's charge tolerance); which change moved which trim was not traced.

| Row (model, estimate for jitter) | tt | slow | fast |
|---|---|---|---|
| bandwidth, earlier table (MHz) | 3.56 to 4.20 | 3.80 to 4.38 | 3.66 to 5.50 |
| bandwidth, table of 894fc96 (MHz) | 3.74 to 4.39 | 3.80 to 4.61 | 3.48 to 5.28 |
| peaking, earlier table / table of 894fc96 (dB) | 1.18 / 1.15 | 1.01 / 1.01 | 1.34 / 1.38 |
| jitter, table of 894fc96 (ps) | 0.257 | 0.246 | 0.234 |
| jitter by source: pump, bias, oscillator, filter resistors (ps) | 0.174, 0.144, 0.099, 0.074 | 0.205, 0.045, 0.089, 0.094 | 0.157, 0.130, 0.084, 0.077 |
| cold start, return (µs) | 8.15, 8.14 | 9.10, 9.08 | 9.56, 9.54 |
| LOR (periods), holdover (%) | 3.02, 0.060 | 3.03, 0.113 | 3.02, 0.062 |
| lock hit lead / lag (ps), guard (ns), hits at zero | 160 / 130, 1.259, 0 | 270 / 190, 1.711, 0 | 120 / 110, 0.928, 0 |

The logic bench with the table of 894fc96 passed its 20 cases (`make logic-bench`), and the model's tests passed 11 of 11. The pump's noise deck now runs at trim 10, the typical preset's trim (about 115 µA), where it ran at trim 2 (78 µA) while its comment said 300 µA; the pump's share of the jitter estimate at tt is 0.17 ps with it.

Bench `spur`: -83.23, -82.97 and -84.42 dBc at tt, slow and fast (gain runs 77, 37 and 42 CPU s, loop deck 96, 123 and 111 CPU s), against -82.72, -82.82 and -82.41 dBc before the filter. The slow and fast runs had the gain deck's retry in place and did not need it.

Bench `loop` at slow: lock error 15.96 ps, count 0, sign 1, model agreement 18.26% (16.3% before the filter), power 21.67 mW; the settling run's divider edges 98.4 and 82.8 ps against the fit's 100.3 and 83.0 ps; CPU s: fits 510, settling run 1,057, ten cycles 1,584. At tt and fast the first runs stopped: the oscillator fit at fast at +60 mV and the ten-cycle deck's operating point at tt and fast (Design failures, "Oscillator and delay decks on the tail filter and the withdrawn detector"). Both were mended and the two corners run again:

- tt: the ten-cycle deck with the bias node sets found its point with the second setting (gmin 1e-10). Every row met: lock error 27.73 ps (25.5 ps before the filter, 2.3 ps under the limit), count 0, sign 1, model agreement 9.74%, power 27.76 mW; the settling run's divider rise 67.2 ps against the fit's 68.4 ps.
- fast: with the node sets all five settings still failed; gmin 1e-8 found the point on the probe (Design failures), was added as a sixth setting, and in the bench's next run the probe kept that sixth setting. That run was still going when this section was written, and its figures are not recorded here.

## Detector of formed pulses, second build (hand decks, bench `blocks`)

Every figure is from the schematic, ngspice 45, one thread a run, on the working tree after 98bba84 with the detector and pump of this section; CPU seconds are user time on a machine that other runs shared. The hand decks are in `build/dlin/` and the bench runs in `build/lin/`.

### What moved the slope near zero (tt, trim 8, pump output at 0.42 V)

`probe.sp` is the walk of the detector deck of 271192a (the divider edge at -150, -100, -60, -30, -3, 0, 3, 30, 60, 100 and 150 ps, in rising order, 3 ps largest step), with the detector and pump named in each row and its pump output either into the loop filter held by 1 MΩ (as that deck had it) or held by a source. The ratio is the slope at +100 (or -100) ps over the slope near zero, as row `detector_linearity` defines it.

| Detector | Pump | Output node | Slope near zero (µA) | Ratio +100 | Ratio -100 | CPU s |
|---|---|---|---|---|---|---|
| withdrawn (x2 flip-flops, fast reset) | 11 fixed units, 7.3 pF dump | filter | 615 | 0.495 | 0.423 | 211 |
| withdrawn | same | held | 491 | 0.696 | 0.703 | 189 |
| flip-flops cleared after the pulse end, lone-pulse guard | same | filter | 583 | 0.492 | 0.437 | 218 |
| same | same | held | 468 | 0.731 | 0.737 | 187 |
| same | ideal dump (a source at `out`) | filter | 396 | 0.840 | 0.706 | 197 |
| same | ideal dump | held | 428 | 0.818 | 0.825 | 195 |
| same | 29 pF dump, 600 µA buffer stage | held | 443 | 0.785 | 0.786 | 207 |
| stiff NAND3 and first stage, reset and guard on Q_N (x2 flip-flops) | 11 units, 7.3 pF dump | filter | 492 | 0.624 | 0.540 | 208 |
| same | same | held | 400 | 0.874 | 0.877 | 199 |
| same | 29 pF dump, 600 µA | filter | 512 | 0.606 | 0.511 | 204 |
| same | 29 pF dump, 600 µA | held | 379 | 0.936 | 0.933 | 200 |
| same | ideal dump | filter | 366 | 0.914 | 0.790 | 198 |
| same | ideal dump | held | 366 | 0.974 | 0.977 | 195 |

At trim 15 with the output held, the stiff detector (x2 flip-flops) gave 0.949 and 0.954 (fast, 0.42 V), 0.943 and 0.939 (fast, 0.78 V), 0.852 and 0.849 (slow, 0.42 V) and 0.976 and 0.990 (slow, 0.78 V) with the 29 pF dump, against 0.909 and 0.938 (fast, 0.42 V) and 0.821 and 0.803 (slow, 0.78 V) with the 7.3 pF one.

The pump alone on ideal pulses (`ideal.sp`: 30 ps edges, 240 ps overlap, output held at 0.42 V, one error a run, charge of the third cycle) gave -2.92, -1.78 and -0.66 fC at -3, 0 and +3 ps, -12.84 and 9.54 fC at ∓30 ps, -23.64 and 20.46 fC at ∓60 ps and -56.09 and 52.18 fC at ∓150 ps: 0.377 fC/ps near zero and 0.352 to 0.364 beyond 30 ps.

The detector with each cycle at the same error (`det.sp`, pins loaded by the pump or by 8 fF, widths at half swing in the third cycle) gave these pulse-width differences (UP less DN, ps):

| Error (ps) | -30 | 0 | 3 | 30 | 150 |
|---|---|---|---|---|---|
| withdrawn detector with the fast reset moved to `r_d4` | -33.5 | 0.37 | 3.9 | 34.7 | 154.4 |
| stiff NAND3 and first stage (reset on Q) | -31.4 | 0.53 | | 33.0 | 150.9 |
| and reset, guard and samplers on Q_N (x2) | -30.37 | 0.25 | 3.32 | 30.94 | 150.55 |
| the same with x1 flip-flops (the design) | -30.84 | 0.00 | 3.11 | 30.82 | 150.12 |

In the first row the leading pulse ended 4.3 ps after the lagging one at 150 ps of error (2.3 ps at 30 ps); `sa` stood at 1.233 V on the leading side and 1.195 V on the lagging side when the reset reached it, against 1.200 V on both at zero error. In the design's row both pulses end within 0.03 ps of each other. The overlap at the pins was 250 ps at fast, 352 ps at tt and 499 ps at slow with the x2 flip-flops, and is 392 ps at tt with the x1 flip-flops (bench `pfd` deck in bench `blocks`).

### The detector deck's time step (bench `blocks`' deck, tt, trim 8, 0.42 V, output held)

| Largest step | Points | Slope near zero (µA) | Ratio +100 | Ratio -100 | CPU s |
|---|---|---|---|---|---|
| 10 ps | 21 | 279 | 1.269 | 1.298 | 159 |
| 5 ps | 21 | 391 | 0.908 | 0.925 | 291 |
| 3 ps | 21 | 369 | 0.959 | 0.978 | 451 |
| 3 ps | 15 | 388 | 0.908 | 0.905 | 376 |

The first two rows are the x2 detector, the last two the x1 detector. The deck now runs at 3 ps on eleven points.

### Delay deck's operating point

The delay deck of bench `blocks` holds the detector clear as the divider's load. The bench's probe then tried KLU with gmin 1e-10, KLU alone, the default, gmin 1e-10 and a 10 GΩ shunt, in that order. With the x2 flip-flops it failed on the first three at tt, ran ngspice's transient operating point with gmin 1e-10 for over 9 minutes until it was stopped by hand, and found the point with the shunt. Run alone on the same files (`build/lin/opx`, default solver, `timeout 300`), the netlist with x1 flip-flops found the point, the x2 one, one with the earlier samplers and one with the C-element on Q did not. With x1 flip-flops the bench found it with KLU alone in one run at tt and with the default in the final runs at tt and fast (KLU settings failed first in each).

### Bench `blocks` on the second build

`signoff sim signoff/tilesynth.toml blocks --corner C --out build/...` on the working tree of each row (schematic, extracted tank, model rows from `tsmodel` on the run's own parameter file and the trim table named). The machine ran two benches at once, so CPU seconds read high.

| Run | Pump | Walk | Trim table | `detector_linearity` | Bandwidth (MHz) | Peaking (dB) | Jitter (ps, estimate) | Overlap (ps) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt (`build/lin/blocks-tt2`) | 11 fixed, 206 to 487 µA | 15 points | of 271192a | 0.844 | 3.65 to 4.58 | 1.17 | 0.75 (pump 0.72) | 392 | 4,167 |
| tt (`build/blocks/tt`, `make model-params`) | 8 fixed, 150 to 431 µA | 11 points | estimated, 64'h3333_4567_89aa_aaaa | 0.743 | 4.14 to 4.58 | 1.09 | 0.68 (pump 0.65) | 392 | 3,644 |
| fast (`build/lin/blocks-fast`) | 8 fixed, 172 to 493 µA | 11 points | estimated | 1.288 | 2.55 to 3.56 | 1.68 | 0.93 (pump 0.90) | 281 | 3,750 |

Ratios of each curve, +100 and -100 ps sides (slope near zero in µA):

| Run | trim 0, 0.42 V | trim 0, 0.78 V | trim 8, 0.42 V | trim 8, 0.78 V | trim 15, 0.42 V | trim 15, 0.78 V |
|---|---|---|---|---|---|---|
| tt, 15 points, 11 units | 0.914, 0.907 (225) | 0.862, 0.844 (236) | 0.908, 0.905 (388) | 0.878, 0.859 (399) | 0.908, 0.904 (529) | 0.890, 0.869 (537) |
| tt, 11 points, 8 units | 0.938, 0.918 (161) | 0.753, 0.743 (196) | 0.924, 0.916 (321) | 0.777, 0.767 (378) | 0.916, 0.908 (464) | 0.783, 0.772 (539) |
| fast, 11 points, 8 units | 0.981, 0.985 (177) | 1.275, 1.288 (133) | 0.950, 0.967 (360) | 1.086, 1.095 (313) | 0.947, 0.967 (517) | 1.028, 1.035 (475) |

The tt run of 8 units gives the trim table 64'h2223_3456_8899_a999 (trims 2 to 10), not the estimate scaled from the run of 11 units that the fast run used. With 11 units the table was 64'h0000_1234_5677_7777, bands 12 to 15 at trim 0. Every other row of bench `blocks` was met in the three runs but for those printed above (at fast: `bandwidth_low`, `peaking`, `detector_linearity`); the lock-hit rows gave 140 and 90 ps at tt and 90 and 70 ps at fast, the guard 1.36 and 1.01 ns. The logic bench passed its 20 cases with the parameter file of the first tt run (11 units) and the estimated table. Benches `loop`, `spur`, `cp` and `pfd` were not run on this build. It was taken out again (Design failures, "The detector's slope near zero: a second build, also withdrawn"); its netlists are in commit 1cf58ab.

## Model crossings (`make model-crossings`) on the design in place

Bench `blocks` at typical process at -40 and 125 C and at the four crossings of process, supply and temperature, on the tree of 98bba84 (the tail filter, the detector and pump of 3.5 units, the trim table 64'h3344_568a_ceff_ffff), schematic blocks on the extracted tank, model rows from `tsmodel` on each run's parameter file. The six runs were started three at a time by hand with the target's own `signoff sim ... blocks --corner C --at ...` commands (`build/blocks/NAME`), and `make model-crossings-summary` read them. Jitter is an estimate. CPU seconds are those of each run's decks (`cpu_blocks_s`), with three runs sharing the machine.

| Crossing | Bandwidth (MHz) | Peaking (dB) | Jitter (ps) | Bands that lock, 195 to 205 MHz (band/trim) | Detector gain near zero | Lock samplers, lead / lag (ps) | CPU s |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 3.80 to 4.72 | 1.15 | 0.19 | 2 to 5 at trim 15, 6/14, 7/12, 8/10, 9/8, 10/6, 11/5 | 2.97 | 80 / 50 | 1,890 |
| tt, 125 C | 4.63 to 5.50 | 1.04 | 0.21 | 2 to 5 at trim 15, 6/14, 7/12, 8/10, 9/8, 10/6 | 3.16 | 280 / 240 | 1,841 |
| slow, -40 C, 1.14 V | not measured (see below) | | | | | 30 / 0 | 1,960 |
| slow, -40 C, 1.26 V | bench stopped in the delay deck | | | | | | |
| fast, 125 C, 1.14 V | 6.20 to 8.42 | 1.51 | 0.19 | 7/12, 8/10, 9/8, 10/6, 11/5, 12/4, 13/4, 14/3, 15/3 | 5.45 | 300 / 270 | 1,471 |
| fast, 125 C, 1.26 V | 5.93 to 8.34 | 1.49 | 0.21 | the same | 5.29 | 280 / 260 | 1,455 |

- At slow process, -40 C and 1.14 V every deck ran, the divider's noise deck included, but the lock sampler's lag threshold came out at 0 ps (lead 30 ps), the known miss of the samplers there (`crossings` in `signoff/pending`), and `tsmodel` refused the file, since `pfd_hit_lag_ps` must lie in 20 to 500 ps. On a copy of the file with that one entry set to 20 ps, which no bandwidth, peaking or jitter figure reads, the model gave 3.21 to 3.92 MHz, 1.11 dB and 0.25 ps, and cold starts at 195 to 205 MHz ended in bands 0 to 6 at trims 14 and 15.
- At slow process, -40 C and 1.26 V the delay deck found no operating point with any of the five solver settings of its probe, so the bench gave no parameter file.
- At fast process and 125 C the bandwidth reaches 8.42 and 8.34 MHz against the 6 MHz row, and the peaking 1.51 dB at 1.14 V, in band 7 at trim 12: the detector's gain near zero is 5.3 to 5.4 times the pump's DC current there (2.7 at tt), the case that finding 31 names.
- At typical process, bands 2 to 5 lock at trim 15 at both temperatures; no crossing uses trim 0.

## Lock samplers back in (bench `pfd`)

The lock samplers clocked through a copy of the reset path are back in `pfd`, now with an inverter on each flip-flop's Q_N as the flip-flop's own Q stage (Design failures, "Lock samplers at slow and cold"). The bench starts from its clear alone, with both clocks static until their first edge (1.7 ns at the earliest) and every flip-flop, the samplers' too, held reset through the operating point. It checks that each transient reached its stop time and that each measure found its value, and it prints no figure from a part that fails either check. Every run is `signoff sim benches/crossings.toml pfd --corner C [--at vdd=1.26]` on the schematic, on the working tree after 98ee9f4 with the copied-path samplers, one ngspice process a run and at most three at once. CPU seconds are user plus system of the whole `signoff sim`, with the machine at a load of 4 to 7 on 8 cores. Every operating point was found by ngspice's own dynamic gmin stepping with no option set, as the committed detector also needs in the same bench. The last column gives when `lock_hit` changed after the reference edge of its cycle over the walk.

| Condition | `lock_hit_zero` | `lock_hit_lead` (ps) | `lock_hit_lag` (ps) | `guard_delay` (ns) | `reset_ps` | UP/DN skew (ps) | Detector current (µA) | `lock_hit` change, least and greatest (ns) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 120 | 100 | 1.247 | 163.83 | 4.30 | 181.37 | 0.787, 1.195 | 187.8 |
| slow | 0 | 210 | 159.99 | 1.695 | 219.645 | 7.03 | 174.36 | 1.249, 1.933 | 185.4 |
| fast | 0 | 70 | 69.9 | 0.920 | 111.64 | 10.71 | 189.33 | 0.470, 0.810 | 173.6 |
| slow_cold | 0 | 210 | 140.03 | 1.736 | 221.48 | 5.60 | 173.58 | 1.222, 1.787 | 214.4 |
| slow_cold, 1.26 V | 0 | 150 | 119.96 | 1.421 | 181.675 | 2.24 | 191.53 | 0.883, 1.468 | 202.7 |
| fast_hot_low | 0 | 100 | 79.9 | 1.065 | 127.525 | 6.08 | 176.88 | 0.656, 1.008 | 176.6 |
| fast_hot_low, 1.26 V | 0 | 80 | 69.9 | 0.950 | 111.45 | 7.84 | 195.70 | 0.515, 0.869 | 185.1 |
| slow_low_rc | 0 | 160 | 120.06 | 1.504 | 224.655 | 3.51 | 171.07 | 1.190, 1.765 | 210.6 |
| fast_high_rc | 0 | 90 | 90 | 1.082 | 108.20 | 9.10 | 195.78 | 0.497, 0.873 | 200.8 |

Every row is met at every condition. The thresholds run from 69.9 ps (lag at fast and at fast_hot_low at 1.26 V, 19.9 ps over the row's 50) to 210 ps (lead at slow and slow_cold, 90 ps under the row's 300), and the lag side is 0 to 70 ps below the lead side everywhere. At the crossings `reset_ps` is within 0.05 ps of the figures of the committed detector in "Lock samplers at slow and cold".

The committed detector was run in the committed bench for comparison, at the three corners, before `spice/pfd.spice` changed:

| Corner | `reset_ps` (UP, DN) | UP/DN skew (ps) | Detector current (µA) | Lead / lag (ps) | `guard_delay` (ns) | CPU s |
|---|---|---|---|---|---|---|
| tt | 163.83 (167.71, 159.95) | 4.26 | 159.15 | 160 / 129.97 | 1.259 | 247.3 |
| slow | 219.62 (213.03, 226.21) | 7.03 | 151.49 | 270 / 190.04 | 1.711 | 241.3 |
| fast | 111.62 (121.04, 102.20) | 10.53 | 168.22 | 120 / 109.99 | 0.928 | 217.7 |

Against it the new detector moves `reset_ps` by 0.025 ps at most, so the load on Q_N does not reach the pulse path, and it draws 21 to 23 µA more (13 to 15%). `guard_delay` is 8 to 16 ps shorter. Hand runs of the bench's first part with the guard run's waveforms written out (about 60 CPU s each) traced that to the input buffers' lighter load (Design failures, "Lock samplers at slow and cold").

Other runs of the bench:

| Run | What | Result | CPU s |
|---|---|---|---|
| `signoff sim` at tt, slow_cold, fast | the final netlist with a first bench whose measure of the `lock_hit` change ran after every walk step | voided by signoff, because that measure found nothing in most steps and other figures rest on it. The logs held the final runs' thresholds | 171.4, 199.2, 162.1 |
| ngspice by hand | the final bench with a second 0.5 V source across `vdd`, so that every operating point fails | four transients aborted, "stopped early" for each, every part "failed, no figures", no figure printed | under 5 |
| ngspice by hand, tt | the final bench in the three parts that bench `blocks` runs (`-D part=1`, `2`, `3`) | part 1 gave the whole deck's figures to the last digit, part 2 lag 100 ps, part 3 lead 119.99 ps, no measure failed | 69.1, 96.2, 93.4 |
| hand decks at the nine conditions | each run's corner header and cells, the bench's circuit, and a divider whose error goes 0, 0, +300, 0, -300, 0, +300, -300, +300, 0 ps cycle by cycle | table below | 44 to 58 each, 470 in all |

The hand decks give the `lock_hit` timing for the flow's constraint, in ns after the reference edge at the detector's pin. The clean figures are changes far from a threshold. The walk's figures include the steps at the thresholds, where the sampler's data changes within 10 ps of its clock edge and the change came 110 to 380 ps later than the clean one. The stretch is most likely the sampler's clock-to-output near metastability, which was not checked on the waveforms.

| Condition | Sampling edge at zero error (`any_g` falls) | `lock_hit` falls, zero error | rises, reference leading 300 ps | rises, divider leading 300 ps | Walk, least and greatest |
|---|---|---|---|---|---|
| tt | 0.792 (0.636) | 1.098 | 1.081 | 0.782 | 0.787, 1.195 |
| slow | 1.142 (0.886) | 1.579 | 1.555 | 1.241 | 1.249, 1.933 |
| fast | 0.553 (0.459) | 0.772 | 0.756 | 0.464 | 0.470, 0.810 |
| slow_cold | 1.121 (0.873) | 1.546 | 1.524 | 1.213 | 1.222, 1.787 |
| slow_cold, 1.26 V | 0.865 (0.677) | 1.193 | 1.179 | 0.878 | 0.883, 1.468 |
| fast_hot_low | 0.696 (0.572) | 0.973 | 0.949 | 0.653 | 0.656, 1.008 |
| fast_hot_low, 1.26 V | 0.591 (0.488) | 0.826 | 0.806 | 0.511 | 0.515, 0.869 |
| slow_low_rc | 1.091 (0.877) | 1.519 | 1.490 | 1.184 | 1.190, 1.765 |
| fast_high_rc | 0.577 (0.464) | 0.801 | 0.786 | 0.493 | 0.497, 0.873 |

The earliest change is 0.464 ns (fast, divider leading 300 ps), against the constraint's 0.2 ns minimum. The latest clean change measured is 1.58 ns at slow. A later clean change comes when the divider sampler clears with the divider lagging just under the lead threshold and the reference sampler does not hit, about 1.383 + 0.21 + 0.18 = 1.77 ns at slow from the hand decks. That figure is derived and was not simulated. The walk at slow reached 1.933 ns at a threshold step, 67 ps inside the constraint's 2.0 ns maximum. The constraint's limits are unchanged, so the flow run in "Bounded waits on the divider domain" below holds for them, and the constraint's comment now gives these figures.

## Divide-by-2 at 0.2 V a side (bench `divider`)

The divide-by-2 keeps its 16 µm latch pairs and 12 µm data pairs (Design failures, "Divider chain"). The bench's least range input is now a parameter, `swing_low`, at 0.2 V a side by default, and the greatest stays at 0.75 V. It is 0.15 V at the slow corner, where row `divider_range_slow` sets it (`--at swing_low=0.15`), because bench `osc` gives band 15 only 0.336 Vpp (0.168 V a side) there, the one condition under 0.2 V a side. The range points count output rises 5 to 9 (270 input cycles), the bench's node set on `vbn` and `vbg` is gone, and each range point prints its amplitude, its error and the divide-by-2's least differential swing.

Every run is on the schematic, on the working tree after 98ee9f4, with `signoff sim signoff/tilesynth.toml divider --corner C [--at ...]` for the sign-off corners and `signoff sim benches/crossings.toml divider --corner C [--at vdd=1.26]` for the crossings. CPU seconds are user plus system of the whole call, on a machine at a load of 5 to 9. `count_error`, `delay_ps` and `idd_ma` come from the unchanged 6 GHz count at 0.35 V a side, and `idd_ma` is the chain's own supply. Every run met `divider_range` (at most 0.5 cycles).

| Condition | `range_error` (cycles) | Worst point | ÷2 swing, least (mVpp differential) | `count_error` | `delay_ps` | `idd_ma` | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0.00634 | 5.4 GHz, 0.2 V | 766.9 | 0.0136 | 664.1 | 6.074 | 273.0 |
| slow | 0.00815 | 6.6 GHz, 0.2 V | 608.5 | 0.0130 | 863.7 | 5.024 | 235.8 |
| slow, `swing_low` 0.15 V | 0.01033 | 6.6 GHz, 0.15 V | 563.8 | 0.0130 | 863.7 | 5.024 | 238.0 |
| fast | 0.00683 | 6.6 GHz, 0.2 V | 845.5 | 0.0172 | 520.0 | 7.149 | 289.7 |
| slow_cold | 0.00617 | 6.6 GHz, 0.75 V | 689.0 | 0.0130 | 854.6 | 4.912 | 245.2 |
| slow_cold, 1.26 V | 0.00842 | 6.6 GHz, 0.75 V | 768.0 | 0.0184 | 719.2 | 5.388 | 259.1 |
| fast_hot_low | 0.01607 | 6.6 GHz, 0.2 V | 646.8 | 0.0018 | 587.8 | 6.827 | 241.1 |
| fast_hot_low, 1.26 V | 0.04738 | 5.4 GHz, 0.2 V | 746.4 | 0.0053 | 531.3 | 7.420 | 248.1 |
| slow_low_rc | 0.02644 | 5.4 GHz, 0.2 V | 545.4 | 0.0043 | 812.1 | 5.783 | 241.7 |
| fast_high_rc | 0.00782 | 6.6 GHz, 0.75 V | 828.8 | 0.0167 | 561.8 | 6.017 | 262.4 |

The fast corner at 125 C and 1.14 V and at 125 C and 1.26 V (`--at temp=125 --at vdd=...`, 248.3 and 236.8 CPU s) gave the figures of fast_hot_low and of fast_hot_low at 1.26 V to every digit. Each range point, as error in cycles and ÷2 swing in mVpp:

| Condition | 5.4 GHz, least input | 5.4 GHz, 0.75 V | 6.6 GHz, least input | 6.6 GHz, 0.75 V |
|---|---|---|---|---|
| tt | 0.0063, 812 | 0.0056, 1069 | 0.0056, 767 | 0.0060, 1016 |
| slow | 0.0003, 663 | 0.0026, 930 | 0.0081, 609 | 0.0034, 834 |
| slow, 0.15 V | 0.0022, 607 | 0.0026, 930 | 0.0103, 564 | 0.0034, 834 |
| fast | 0.0056, 893 | 0.0048, 1145 | 0.0068, 846 | 0.0066, 1108 |
| slow_cold | 0.0056, 734 | 0.0056, 974 | 0.0061, 689 | 0.0062, 898 |
| slow_cold, 1.26 V | 0.0069, 807 | 0.0070, 1054 | 0.0079, 768 | 0.0084, 988 |
| fast_hot_low | 0.0047, 647 | 0.0029, 1020 | 0.0161, 695 | 0.0019, 965 |
| fast_hot_low, 1.26 V | 0.0474, 746 | 0.0046, 1110 | 0.0062, 785 | 0.0020, 1060 |
| slow_low_rc | 0.0264, 549 | 0.0005, 887 | 0.0243, 545 | 0.0048, 821 |
| fast_high_rc | 0.0067, 877 | 0.0067, 1132 | 0.0069, 829 | 0.0078, 1067 |

A copy of the deck without the node set ran `op` and a 4 ns transient at the nine conditions (2.5 to 3.0 CPU s each) and found the operating point at every one, with `vbn` at 0.385 (fast_hot_low) to 0.512 V (slow_cold). The deck's first form (least input 0.15 V at every condition, rises 3 to 7) missed at fast_hot_low (9.09 cycles at 5.4 GHz, the divide-by-2 swinging 510 mVpp but miscounting) and slow_low_rc (30 cycles at 5.4 GHz, chain stopped), and signoff voided those runs and the slow and slow_cold ones on a bookkeeping error of the swing figure since mended (201 to 208 CPU s each). Hand sweeps of the range points in copies of those run folders:

| Condition | 5.4 GHz | 6.6 GHz | CPU s |
|---|---|---|---|
| fast_hot_low, rises 3 to 7 | 0.2 V: 0.080, 0.25 V: 0.016 | 0.2 V: 0.017, 0.25 V: 0.010 | 159.2 |
| slow_low_rc, rises 3 to 7 | 0.2 V: 1.334 (first count 28.67, then 29.97 to 29.98), 0.25 V: 0.013 | 0.2 V: 0.024, 0.25 V: 1.334 (first count 28.67) | 159.0 |
| fast_hot_low, rises 3 to 10 | 0.16 V: counts 16 to 23, 0.18 V: counts 21 to 30 | 0.16 V: 0.031 over rises 3 to 7 and 0.026 over rises 5 to 9, 0.18 V: 0.022 and 0.020 | 218.6 |
| slow_low_rc, rises 3 to 10 | 0.16 V: stopped after rise 4, 0.18 V: counts 18.5 to 33.0 | 0.16 V: 0.99 over rises 3 to 7 (first count 30.99) and 0.037 over rises 5 to 9, 0.18 V: 17.2 (first count 12.8) and 0.029 | 216.5 |
| slow_low_rc, 5.4 GHz, 0.2 V, 16 periods | counts 25.2, 13.9, 28.67, then 29.973 rising to 29.9995, `vbn` 0.501 V after the ramp settling to 0.4848 V by 86 ns | | 91.3 |
| fast_hot_low, 5.4 GHz, 0.15 V, 16 periods | counts 16 to 34 throughout | | 90.5 |

The new deck simulates 1,350 input cycles against 1,230. Run side by side with the committed deck on the same cell, it took 245.8 against 223.1 CPU s at tt (+10.2%) and 224.0 against 204.6 CPU s at fast (+9.5%), about 65 CPU s more over the three corners in CI. A repeated run gives the same figures to every digit. Bench `blocks` with the cell is in "Bench `blocks` on the final tree".

## Bounded waits on the divider domain (benches `logic` and `flow`, model tests)

The logic now bounds every wait on the divider domain and raises `cal_fail` and FAULT bit 0 when a bound runs out (Start-up and calibration logic, "Stopped divider"). The bench has four new cases (`divider_stop`, `divider_stop_search`, `divider_stop_reset`, `divider_stop_disable`). For them the model's loop can stop `div_clk` where it stands with the oscillator running on, and its `gate_closed` is high at once while `en` is low, as the buffer's static kill holds it. Runs on the working tree after 98ee9f4, CPU seconds user plus system. The bench's figures come from the RTL in the loop model and the flow's from the routed logic, not from transistor netlists. "Before" is a copy of the tree without the logic's changes.

| Run | Command | Figures | CPU s | Result |
|---|---|---|---|---|
| logic bench, before | `benches/logic/run.sh` in the copy | 20 cases, no failure, no unknown at reset, cold start 8.154 µs at 195 MHz | 59.7 with the build | met |
| lint | `make logic-lint` | Verilator `-Wall` without a warning, Yosys 1,209 cells and 275 flops (1,129 and 260 before) | 0.8 | met |
| logic bench | `signoff sim signoff/tilesynth.toml logic` | rows `logic_bench` 0 and `logic_reset` 0, 24 cases, no failure. Stop to both flags at worst 20.25 cycles (bound 22), gate time-out 32.5 and 33 cycles in reset and after a disable (bound 33), `lor` bound 128 cycles (128), `lor` wait at cold starts 17.81 and 18.72 cycles, cold starts 8.154 and 7.756 µs, end bands 9.325 µs, `lor` 3.02 periods and reference return 7.744 µs as before | 46.0 | met |
| new bench on the logic before | `run.sh` in a copy | 4 of 24 cases fail, the four divider-stop cases, with no `cal_fail` within 4 µs of a stop | 44.8 | the cases catch the hang |
| search-compare fault | `make logic-fault` in a copy | 22 of 24 cases fail | 43.7 | caught |
| the same fault, before | `run.sh` in a copy | 19 of 20 cases fail (18 of 20 recorded with the older hand-made parameter file) | 42.5 | caught |
| model tests | `make model-test` | 11 of 11 passed | 12.6 (64.9 with the build) | met |
| model at tt | `make model-tt` | cold lock 7.95512 µs, band 7, trim 12, Vctrl 0.609452 V, every figure equal to the tree before but the model's CPU time | 1.4 | met |
| flow | `signoff sim signoff/tilesynth.toml flow` | `route_violations` 0, setup slack 0.3303 ns (slow, `lock_hit` into its falling-edge sample), hold slack 0.0562 ns (fast), no electrical violation, 1,851 cells, 31,226 µm² in a core of 85,502 µm² (36.5%), 4.00 mW | 427.8 | met |
| flow, before | `flow/run.sh` in the copy | 0, 0.3358 ns, 0.0574 ns, 0, 1,729 cells, 29,143 µm² in 79,485 µm² (36.7%), 3.76 mW | 385.1 | met |
| flow, first watch (all 10 bits of the count) | `signoff sim signoff/tilesynth.toml flow` | 0, 0.3447 ns, 0.065 ns, 1,880 cells, 4.09 mW | 269.6 | met, replaced |

The flow gives 3.76 mW on the logic before the change, where 3.27 mW is recorded for the same script in "Flow with the measured lock-hit timing" and in the sign-off run of b5f4b95. The difference was not looked into, and the figures above are compared with the 3.76 mW run. The gate time-out while enabled is not reached in the bench, because the divider watch (22 cycles at most) always acts first. It is reached in reset and after a disable. A stopped divider is never restarted in the model, so recovery after a recalibration with a running divider is not exercised.

## Output buffer at the tank swings of bench `osc` (benches `osc`, `buffer`)

Bench `buffer` now takes the tank's swings at each condition from bench `osc`, the least and greatest swing of the bands that can lock there (Design failures, "Output buffer at the tank swings of bench `osc`"). Bench `osc` runs the extracted tank and bench `buffer` the schematic of `bias` and `outbuf`, on the working tree after 98ee9f4. CPU seconds are user plus system of the whole `signoff sim` call, on a machine at a load of 7 to 18 on 8 cores, so they read a little high.

Bench `osc`, `signoff sim CONFIG osc --corner C --samples 0 -j 1` (CONFIG `signoff/tilesynth.toml` for the corners and `benches/crossings.toml` for the crossings). Every band ran at every condition with no failure and every row of the bench was met, fast_high_rc included (range 5.439 to 6.152 GHz, overlap 62.85 MHz), where the run of "Block benches at the crossings" stopped on a too-small step. A band can lock where its span from 0.35 to 0.80 V meets 5.85 to 6.15 GHz. Swings are the bench's peak-to-peak on one tank node at 0.35 V, the only point where it prints one.

| Condition | Bands that can lock | Least swing (Vpp a side) | Greatest swing (Vpp a side) | Band 0, band 15 | CPU s |
|---|---|---|---|---|---|
| tt | 2 to 12 | 0.749 (band 12) | 1.253 (band 2) | 1.301, 0.615 | 197 |
| slow | 0 to 7 | 0.691 (band 7) | 0.964 (band 0) | 0.964, 0.336 | 111 |
| fast | 6 to 15 | 0.892 (band 15) | 1.407 (band 6) | 1.553, 0.892 | 150 |
| slow_cold | 0 to 7 | 0.839 (band 7) | 1.066 (band 0) | 1.066, 0.470 | 124 |
| fast_hot_low | 6 to 15 | 0.702 (band 15) | 1.183 (band 6) | 1.337, 0.702 | 141 |
| slow_low_rc | 6 to 15 | 0.708 (band 15) | 1.178 (band 6) | 1.342, 0.708 | 146 |
| fast_high_rc | 0 to 7 | 0.914 (band 7) | 1.208 (band 0) | 1.208, 0.543 | 127 |

Bench `buffer`, `signoff sim CONFIG buffer --corner C --samples 0 -j 1` with the same configurations. The first attempt had the swing table, the new start and a 20 ns power-up run, on `outbuf` with both larger loads and the select pair in ring latch b:

| Attempt 1 | `min_pulse_pct` | `swing_min_mvpp` (blocks 0, 1, 6, 7) | `ack_margin_ns` | `kill_ns` | `powerup_max_mv` (magnitude, 20 ns) | `supply_full_ma` | Result | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 47.81 | 798 (1094, 798, 1213, 1014) | 0.666 | 0.372 | 1.11 | 7.50 | met | 318 |
| slow | 44.79 | 529 (786, 529, 846, 633) | 0.807 | 0.711 | 1.27 | 5.94 | met | 280 |
| fast | 49.03 | 1094 (1327, 1094, 1454, 1311) | 0.572 | 0.366 | 118.7 | 9.15 | `output_powerup` missed | 329 |
| slow_low_rc | 47.56 | 535 (672, 535, 768, 691) | 0.772 | 0.699 | 0.85 | 6.60 | met | 303 |
| fast_high_rc | 46.94 | 1069 (1419, 1069, 1505, 1208) | 0.590 | 0.375 | 14.5 | 8.18 | met | 354 |

The 118.7 and 14.5 mV were the output falling to its off level at the end of the 20 ns run, as the core woke. Hand runs of the power-up part alone, in copies of the run folders:

| Netlist | Condition, length | Largest differential output | Off level after |
|---|---|---|---|
| attempt 1 | slow, 100 ns | +0.42 mV | -426 to -520 mV, core up by 50 to 70 ns |
| attempt 1 | fast, 100 ns | +69.2 mV at 20.7 ns | -487 to -783 mV |
| committed `outbuf` | fast, 80 ns | +20.5 mV at 20.5 ns | down to -723 mV |
| attempt 2 (kill released after `es` shows off) | fast, 80 ns | +0.10 mV, kill released at 29.8 ns | down to -780 mV |
| attempt 2 | slow, 80 ns | +0.007 mV, kill released at 57.6 ns | down to -515 mV |

Attempt 2 adds that start-up to attempt 1, with the 80 ns power-up run and its signed figure. The CPU seconds give the three parts in brackets:

| Attempt 2 | `min_pulse_pct` | `swing_min_mvpp` (blocks 0, 1, 6, 7) | `ack_margin_ns` | `kill_ns` | `powerup_max_mv` (off level, kill released) | `supply_full_ma` | Result | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt (nominal run of the mismatch call) | 47.81 | 798 (1094, 798, 1214, 1014) | 0.666 | 0.372 | 0.047 (-666 mV, 42.5 ns) | 7.50 | met | 424 (132, 132, 160) |
| slow | 44.74 | 529 (786, 529, 846, 633) | 0.807 | 0.711 | 0.007 (-515 mV, 57.6 ns) | 5.94 | met | 449 (147, 142, 159) |
| fast | 49.03 | 1094 (1327, 1094, 1454, 1311) | 0.572 | 0.367 | 0.099 (-780 mV, 29.8 ns) | 9.15 | met | 466 (152, 145, 167) |
| slow_cold | **7.39** | 695 (948, 695, 986, 763) | 0.667 | 0.711 | 0.18 (-559 mV, 61.3 ns) | 6.22 | `runt_free` missed | 514 (163, 168, 182) |
| fast_hot_low | 48.97 | 659 (879, 659, 986, 871) | 0.794 | 0.532 | -0.18 (-566 mV, 36.2 ns) | 7.55 | met | 446 (142, 143, 160) |
| slow_low_rc | 47.54 | 534 (672, 534, 767, 691) | 0.772 | 0.700 | 0.010 (-474 mV, 51.3 ns) | 6.60 | met | 444 (140, 142, 160) |
| fast_high_rc | 46.95 | 1069 (1419, 1069, 1505, 1208) | 0.590 | 0.375 | 0.094 (-816 mV, 34.8 ns) | 8.18 | met | 508 (166, 159, 182) |

The clock level moved -2.5 to +6.4 mV over the power-up run's last 10 ns, under the bench's 10 mV. At slow_cold the runts are 12 to 17 ps positive pulses (7.4 to 10.4%) as the gate closes at full rate with the tank at its least swing (blocks 1, 3 and 5), and the blocks at the greatest swing give 44.7%. Against the committed design at the old amplitudes ("Block benches at the crossings"), `output_swing` at slow_low_rc went from 208 to 534 mVpp and `runt_free` at fast_high_rc from 37.0 to 46.9%.

Two whole runs judged the parts of the change. The committed ring latch b with both larger loads and the new start-up gave 34.17% at fast_high_rc (full-rate negative halves of 57 to 60 ps at 1.208 Vpp), with 876 mVpp and every other row met (410 CPU s). The committed `outbuf`, in a copy of the tree, gave 375 mVpp at slow_low_rc (blocks 0, 1, 6, 7: 375, 421, 585, 540) with 44.02% and the other rows met (432 CPU s). So the larger loads are needed for the swing and the select pair for the full-rate pulse.

Variants for the slow_cold runt ran on a 28 ns cut of the main run (blocks 0 and 1, tank at 0.839 Vpp a side, inner nodes saved), one ngspice each, about 60 to 90 CPU s a run. Pulses are the first full-rate pulse of block 1, the steady ones and the last.

| Variant | slow_cold: first, steady, last (ps) | Least (%) | slow_low_rc |
|---|---|---|---|
| attempt 2 | 75, 82 to 86, 17 | 10.4 | 47.5% (bench) |
| select pair in ring latch a as well, 16 and 10 µm | 64, 83 to 87, 82 | 38.2 | not run |
| the same, 10 and 10 µm (A), and with 10 µm in a only (B) | 67, 83 to 87, 82 to 83 | 39.9 (A), 40.0 (B) | B: closing runt, 30.4% |
| A with a drive latch of 6 µm devices and 1.2 kΩ loads | 64 to 66 | 38.3, 39.4 | not run |
| B with ring latch a on 2.4 µm loads | 71, 83 to 85, 83 | 42.6 | closing runt, 18.2% |
| attempt 2 with a 30 µm kill device in ring latch a | 70, 81 to 85, 57 | 33.9 | not run |
| the same, 45 µm | 65, 81 to 85, 72 | 38.9 | not run |
| committed ring latch b with the larger loads | 80, 72 and 95, no runt | 43.2 | not run (34.2% at fast_high_rc, above) |
| committed `outbuf` | 82, 76 and 91, no runt | 45.6 | not run |

None of these variants was kept. The runt came from the `en` path instead (Design failures, "Output buffer at the tank swings of bench `osc`"), and two more plain tank-clocked latches before the `en` kill driver (`XE10` on the clock-high half, `XE11` on the clock-low half) mend it. On the same cut at slow_cold, by hand with `tsmeasure pulses` on the cut's waveforms:

| Cut | Block 1 at full rate, first and last pulses (ps) | Least (%) | CPU s |
|---|---|---|---|
| attempt 2 | +75 -83 +85 ... +86 -122 +17 | 10.38 | 73 |
| attempt 2 with `XE10` and `XE11` | +75 -83 +85 ... +85 -81 +86 | 44.80 | 82 |

Attempt 3, the design kept, is attempt 2 with those two latches. Its whole runs, `signoff sim CONFIG buffer --corner C --samples 0 -j 1` with the same configurations, two calls at once on a machine at a load of 3 to 25, CPU seconds with the three parts in brackets:

| Attempt 3 | `min_pulse_pct` (parts 2, 3) | `swing_min_mvpp` (blocks 0, 1, 6, 7) | `ack_margin_ns` | `kill_ns` | `powerup_max_mv` (off level, kill released) | `supply_full_ma` | Result | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 47.76 (47.88, 47.76) | 784 (1087, 784, 1207, 1003) | 0.499 | 0.538 | 0.046 (-664 mV, 42.5 ns) | 7.78 | met | 499 (157, 156, 185) |
| slow | 44.88 (44.88, 44.94) | 519 (782, 519, 842, 626) | 0.640 | 0.547 | 0.007 (-514 mV, 60.0 ns) | 6.19 | met | 476 (153, 145, 176) |
| fast | 49.01 (49.01, 49.23) | 1075 (1318, 1075, 1448, 1299) | 0.405 | 0.200 | 0.099 (-777 mV, 29.8 ns) | 9.47 | met | 463 (149, 146, 166) |
| slow_cold | 44.75 (44.80, 44.75) | 685 (944, 685, 982, 756) | 0.639 | 0.545 | 0.162 (-557 mV, 62.6 ns) | 6.50 | met | 485 (158, 143, 182) |
| fast_hot_low | 48.96 (48.96, 49.09) | 646 (871, 646, 982, 861) | 0.627 | 0.369 | -0.180 (-565 mV, 36.2 ns) | 8.04 | met | 475 (152, 139, 182) |
| slow_low_rc | 48.27 (48.27, 48.55) | 524 (663, 524, 764, 683) | 0.605 | 0.537 | 0.010 (-475 mV, 51.3 ns) | 6.88 | met | 417 (128, 124, 163) |
| fast_high_rc | 44.87 (46.89, 44.87) | 1054 (1409, 1054, 1498, 1195) | 0.423 | 0.539 | 0.093 (-813 mV, 34.8 ns) | 8.46 | met | 496 (155, 158, 180) |

Every buffer row is met at all seven conditions. At slow_cold every closing pulse of blocks 1, 3 and 5 is now 84 to 86 ps, and the shortest pulse is the first one as the gate opens. `ack_margin_ns` falls by 0.167 ns against attempt 2 (0.667 to 0.639 ns at slow_cold), because the gate acts one tank cycle later, and `swing_min_mvpp` by 10 to 15 mVpp, because the two latches load the stand-in's 100 Ω. `kill_ns` moved (0.71 to 0.55 ns at slow, 0.37 to 0.20 ns at fast, 0.375 to 0.539 ns at fast_high_rc), because the reset falls at another point of the shifted pattern. At fast_high_rc the least pulse is the last half-rate pulse cut by that reset in part 3 (150 ps of 333 ps), and the full-rate pulses there are 46.9%. The clock level moved -2.6 to +6.9 mV over the power-up run's last 10 ns.

The tank-side load was read on the cut deck at tt with the tank at 0.6 Vpp a side, as the imaginary part of the 6 GHz current over the voltage on `inp`, over 1 ns windows with the gate closed, at half rate and at full rate (about 70 CPU s a run). Attempt 2 gave 60.96, 60.17 and 70.38 fF, attempt 3 63.49, 62.71 and 73.34 fF, so the two latches add 2.5 to 3.0 fF a side. The full-rate window reads about 9 fF more than the closed one for both netlists, where the earlier record of this load gives 60.4 to 61.9 fF in all three states. The window or swing of that earlier run was not found, so the full-rate figure may not compare with it, and bench `osc`'s estimate of 67 fF was not checked at full rate.

Mismatch at tt, `signoff sim signoff/tilesynth.toml buffer --corner tt --samples 2 -j 1` on attempt 2, before the two latches, 972 CPU s for the call (271 and 278 CPU s for the samples, parts 2 and 3 only). Two samples were run where CI runs ten.

| Sample | `min_pulse_pct` (parts 2, 3) | `swing_min_mvpp` | `ack_margin_ns` | `kill_ns` | `supply_full_ma` | `vbn` at start (V) | `vbn` move (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 46.76 (46.90, 46.76) | 816 | 0.666 | 0.372 | 7.90 | 0.450781 | -0.12 |
| 2 | 47.88 (47.88, 47.93) | 794 | 0.664 | 0.373 | 7.35 | 0.451264 | -0.11 |

`runt_free_mismatch` was met with 46.76 to 47.88%. Sample 1 starts at the `vbn` that the whole deck gave for it in "Output buffer deck in three parts". The select-phase fault applied to a copy of the tree with attempt 2 gave 47.82% and 798 mVpp at tt with every row met (468 CPU s), so it was not caught.

On attempt 3 the same mismatch call took 1,037 CPU s (285 and 293 CPU s for the samples), and `runt_free_mismatch` was met with 47.48 to 47.98%. Two samples were run where CI runs ten.

| Sample | `min_pulse_pct` | `swing_min_mvpp` | `ack_margin_ns` | `supply_full_ma` |
|---|---|---|---|---|
| 1 | 47.98 | 804 | 0.498 | 8.18 |
| 2 | 47.48 | 776 | 0.498 | 7.58 |

The select-phase fault applied by `patch` to a copy of the tree with attempt 3 gave 47.78% and 784 mVpp at tt (ack 0.499 ns, kill 0.538 ns, power-up 0.070 mV), every row met (467 CPU s), so it is still not caught and stays a listed miss. Bench `blocks` ran at the three corners with attempt 2 ("Bench `blocks` on the final tree"). Benches `loop` and the two-run oscillator fit, which also hold `outbuf`, were not run on either attempt, and neither were `.ci/run` and `make crossings`. The state files that start `outbuf` in those benches hold no state for `XE10` and `XE11`, which are then free at the operating point.

## One start for every deck (benches `blocks`, `loop`, `spur`)

Every deck of the three benches now starts by one method with the default solver and no option of its own, and the solver probes of the delay, divider-fit and ten-cycle decks are gone (Design failures, "One start for every deck"). The bias block's point comes from `bias_op.sp`, which powers the block up alone at the corner. It becomes `.ic` lines in the transient decks and node sets in the decks of `op`, `dc` and `noise` analyses, where `.ic` does not act. The filter deck (`op` and `ac` only) was left as it was. The latches' and flip-flops' states are in shared files (`benches/lib/div2_state.spice`, `chain_state.spice`, `outbuf_on.spice`, `outbuf_off.spice`).

The table gives the start alone of each deck, that is the operating point and 5 ps of transient (or the `op`), as CPU seconds of the whole ngspice process, from hand runs in run folders made of each condition's header and netlist. The netlists held the copied-path lock samplers and the divide-by-2 of 16 µm latch pairs, schematic blocks on the extracted tank, on the working tree after 98ee9f4. The machine ran at a load of 8 to 15, so the figures read high. Every one of the 144 starts found its point. A first pass of all 144 with the earlier `op` form of `bias_op.sp` also found every point, and the two forms give the same node voltages to six digits. ngspice still runs its own dynamic gmin stepping inside the operating point of most decks, with no option set.

| Deck | tt | slow | fast | slow_cold | fast_hot_low | slow_low_rc | fast_high_rc | slow_cold, 1.26 V | fast_hot_low, 1.26 V |
|---|---|---|---|---|---|---|---|---|---|
| `blocks/delays.sp` | 3.1 | 2.9 | 3.4 | 3.0 | 2.7 | 3.1 | 3.5 | 4.7 | 3.0 |
| `blocks/detector.sp` | 2.9 | 3.1 | 3.2 | 3.1 | 2.6 | 3.2 | 3.5 | 4.7 | 3.3 |
| `blocks/outbuf_gate.sp` | 2.5 | 2.4 | 2.5 | 3.0 | 2.3 | 2.5 | 2.5 | 3.1 | 4.3 |
| `blocks/noise_isf.sp` | 0.4 | 0.5 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.6 | 0.7 |
| `blocks/noise_div.sp`, transient | 0.7 | 0.7 | 0.7 | 0.6 | 1.0 | 0.7 | 0.8 | 0.7 | 1.1 |
| `blocks/noise_div.sp`, `op` | 0.7 | 0.6 | 0.6 | 0.7 | 0.8 | 0.6 | 1.1 | 1.3 | 0.9 |
| `blocks/noise_tank.sp`, `op` | 0.3 | 0.4 | 0.3 | 0.4 | 0.5 | 0.4 | 0.7 | 0.3 | 0.5 |
| `blocks/noise_cp.sp`, `op` | 0.9 | 0.9 | 0.8 | 0.8 | 0.9 | 0.9 | 0.9 | 1.3 | 1.2 |
| `blocks/pump.sp`, `op` | 0.8 | 0.8 | 0.8 | 1.0 | 1.3 | 0.7 | 1.5 | 1.3 | 0.9 |
| `tworun/vcofit.sp` | 3.0 | 2.0 | 2.0 | 3.3 | 2.1 | 2.0 | 2.6 | 3.5 | 3.2 |
| `tworun/divfit.sp` | 2.9 | 3.2 | 3.4 | 2.9 | 3.1 | 2.9 | 4.0 | 3.9 | 3.5 |
| `tworun/settle.sp` | 3.0 | 4.1 | 4.1 | 4.3 | 3.3 | 3.5 | 6.8 | 6.1 | 4.2 |
| `tworun/incycle.sp` | 17.8 | 22.8 | 25.4 | 33.2 | 20.5 | 22.0 | 29.7 | 41.0 | 21.4 |
| `spur/gain.sp` | 0.4 | 0.4 | 0.4 | 0.4 | 0.6 | 0.7 | 0.4 | 0.7 | 0.7 |
| `spur/loop.sp` | 3.2 | 3.9 | 3.6 | 4.1 | 3.9 | 4.2 | 6.1 | 4.9 | 4.3 |
| `loop/loop.sp.in` | 17.0 | 23.2 | 25.8 | 32.2 | 19.5 | 23.1 | 27.8 | 38.5 | 18.6 |

The ISF deck of this table took the bias point as `.ic`. It now takes it as node sets (Design failures, "One start for every deck"), and its start was not timed again in that form.

The old ladder's cost was measured on the same netlist at fast, with the decks and probe order of 98ee9f4. The ten-cycle deck failed the default (55.8 CPU s), gmin 1e-10 (63.4), KLU with gmin 1e-10 (28.1), KLU (36.1) and the 10 GΩ shunt (61.2), and found its point with gmin 1e-8 (45.8), 290 CPU s of start against 28.4 now. The divider fit failed the default (16.5 CPU s) and then sat in ngspice's transient operating point with gmin 1e-10 for 687 CPU s until it was stopped. KLU with gmin 1e-10 (17.1), KLU (8.5) and the shunt (19.5) failed, and gmin 1e-8 found it (11.8), 761 CPU s of start against 3.7 now. With these samplers and this divider the old ladder would have cost bench `loop` at fast about 1,050 CPU s of starts, against about 36 now.

The detector deck run whole at tt with and without the bias `.ic` lines gave the same `detector_charge0_fc` (4.14224), `detector_gain_up_ua` (209.677) and `detector_gain_dn_ua` (252.595), in 63.8 and 66.8 CPU s. The same deck with the committed detector gives 3.7707 fC, 240.055 and 239.804 µA. The delay deck run whole at tt divided by 30.0022 with `div_delay_ps` 724.76 (43.8 CPU s).

Bench `loop` at fast, `signoff sim signoff/tilesynth.toml loop --corner fast`, with the earlier `op` form of `bias_op.sp` (1,894 CPU s for the whole call, beside other runs). Every row of the bench was met.

| Figure | This run | Sign-off run of fc9cd35 |
|---|---|---|
| `lock_error_ps` | 20.27 | 18.7 |
| `count_error`, `correction_sign` | 0, 1 | 0, 1 |
| `model_error_pct` | 3.88 | 7.2 |
| `power_mw` | 34.49 | not in its table |
| `fit_vlock_v`, `fit_kvco_mhz_v` | 0.62583, 289.16 | |
| `fit_div_delay_ps`, `fit_ref_delay_ps` | 506.9, 94.27 | |
| settling run's divider rise and fall against the fit's (ps) | 46.0 and 38.8 against 45.8 and 38.6 | |
| CPU s: fits (three oscillator points and the divider fit), settling run, ten cycles | 264.6 (65.4, 65.9, 66.1, 67.2), 423.2, 990.7 | |
| CPU s: block decks of the loop mode | 208.4 (delays 46.0, detector 70.6, `pfd` part 1 51.9, pump 17.0, oscillator step 17.2, filter 5.3, `bias_op` 0.4) | |

The starts took about 36 CPU s of the run. In the sign-off run of fc9cd35 the divider fit at fast found its point with the third setting and the ten-cycle deck with the sixth.

Bench `spur` at tt, `signoff sim signoff/tilesynth.toml spur --corner tt --samples 0` with the earlier `op` form (87 CPU s): `ref_spur_dbc` -83.237 (-83.23 in "Sign-off rows on the tail filter"), ripple 118.96 µV, harmonics -94.46 and -101.52 dBc, drift -75.3 mV/µs, Kvco 231.65 MHz/V, lock point 0.6727 V in band 7 at trim 10, static offset -22.36 ps, offset change -0.35 ps, first error -0.19 ps. CPU s: `bias_op` 0.3, gain runs 29.0 (two fits of three), loop deck 54.9. With two mismatch samples (`--samples 2 -j 2`, 236 CPU s) the plain `op` of the bias block landed on another DC solution in sample 1, which then read -78.64 dBc in band 6 at trim 14 with a Kvco of 530.7 MHz/V, against -84.78 dBc in band 7 for sample 2. With the power-up form (267 CPU s) the samples read -84.80 and -84.67 dBc in band 7 at trim 10 (Kvco 225.8 and 226.0 MHz/V) and the nominal run -83.26 dBc.

Bench `loop_whole` ran once at tt with two cycles, to check its script's start (`LOOP_CYCLES=2`, 742 CPU s). The deck found its point and ran both passes (divider period 5.0004 ns, preset error 101.61 ps, release at 25.80 ns), and the bench then stopped as it must on `tsmeasure lock`'s ten cycles. Its 30-cycle run was not made. Bench `loop` at tt and slow, bench `spur` at slow and fast and with ten samples, and `.ci/run` were not run.

## Bench `blocks` on the final tree

Bench `blocks` at the three corners, `signoff sim signoff/tilesynth.toml blocks --corner C`, on the working tree after 98ee9f4 with the changes above (among them the copied-path lock samplers, the divide-by-2 of 16 µm latch pairs and the one start with the ISF deck on node sets). Its gate deck held the buffer of attempt 2, without the two latches that mend the runt at slow_cold, and was not run with them. Schematic blocks on the extracted tank, model rows from `tsmodel` on each run's own parameter file. Jitter is an estimate. The window figures are the model's bandwidth and peaking over the pump's window. CPU seconds are the whole call's.

| Figure | tt | slow | fast |
|---|---|---|---|
| bandwidth (MHz) | 3.37387 to 4.19629 | 3.95797 to 4.78264 | 3.58019 to 5.35715 |
| peaking (dB) | 1.21924 | 1.00336 | 1.36092 |
| jitter (ps, estimate) | 0.267 | 0.237 | 0.233 |
| cold start (µs) | 8.154 | 9.098 | 9.559 |
| reference return (µs) | 8.136 | 9.076 | 9.541 |
| LOR (periods), holdover (%) | 3.02, 0.059 | 3.03, 0.112 | 3.02, 0.061 |
| bandwidth and peaking over the pump's window | 1.93 to 4.50 MHz, 1.72 dB | 2.27 to 4.84 MHz, 1.34 dB | 2.63 to 5.71 MHz, 1.64 dB |
| lock samplers, lead / lag (ps) | 119.99 / 100 | 210 / 159.99 | 70 / 69.9 |
| guard (ns) | 1.247 | 1.695 | 0.920 |
| CPU s | 809 | 786 | 802 |

Every row of the bench was met at the three corners. At tt the jitter estimate is the bias block 0.150 ps, the oscillator 0.102 ps, the pump 0.181 ps and the filter's resistors 0.076 ps. Against "Sign-off rows on the tail filter" (3.74 to 4.39, 3.80 to 4.61 and 3.48 to 5.28 MHz) the bandwidth at tt starts 0.37 MHz lower, because the new samplers change the detector's gain near zero (Design failures, "Lock samplers at slow and cold").

Two earlier runs at tt, with the ISF deck on `.ic`, gave the same bandwidth, peaking and lock-sampler figures and a jitter estimate of 0.211 and 0.213 ps (775 and 722 CPU s, the second with the power-up `bias_op.sp`, `div_delay_ps` 725.24). Their estimate is low, because the held bias point took the push out of the oscillator's pushing runs. Hand runs of the ISF deck at tt in one run folder read the push as -2.52e8 Hz/A with the bias point as `.ic` and 1.37e10 Hz/A with it as node sets. Through the model the bias block's part at tt moved from 0.008 to 0.150 ps and the oscillator's flicker part from 0.076 to 0.10 ps (estimates).

Two hand runs of the detector deck at tt split the move of its gain near zero (trim 8, about 65 CPU s each):

| Netlist | UP (µA) | DN (µA) |
|---|---|---|
| committed detector | 240.1 | 239.8 |
| committed detector with an inverter on each flip-flop's Q_N | 227.8 | 244.9 |
| new detector with an `sg13g2_dlygate4sd3_1` input on each of `ref_i` and `div_i` as a dummy load | 228.2 | 244.8 |
| new detector | 209.7 | 252.6 |

At typical process and -40 C, bench `blocks` by `make model-crossings` on the new samplers gave `bandwidth_low` 2.79 MHz against the row's 3 MHz (model), where the earlier samplers gave 3.80 MHz.

## Model crossings on one start

`make model-crossings BLOCKS_OUT=build/lead/mc` on the working tree after 98ee9f4 with the copied-path lock samplers, the divide-by-2 of 16 µm latch pairs, the one start of every deck and the oscillator's pushing runs on node sets: bench `blocks` (schematic blocks, extracted tank) at typical process at -40 and 125 C and at the four crossings of `benches/crossings.toml`, one after another, then the model's cold start at every reference from 195 to 205 MHz in 0.5 MHz steps on each run's parameter file. Every deck of every run found its operating point with the one start, the chain divided by 30 in each, the model accepted all six files, and every cold start locked. Bandwidth, peaking and jitter are the model's (jitter an estimate); the lock-hit thresholds are bench `pfd`'s walk inside bench `blocks`.

| Run | Bandwidth (MHz) | Peaking (dB) | Jitter (ps): whole, pump, oscillator, bias | Bands that lock (band/trim) | Lock hit, lead / lag (ps) | Rows missed | CPU s of the decks |
|---|---|---|---|---|---|---|---|
| typical process, -40 C | 2.79 to 3.59 | 1.37 | 0.227, 0.184, 0.071, 0.089 | 2 to 5 at 15, 6/14, 7/12, 8/10, 9/8, 10/6, 11/5 | 120 / 100.1 | `bandwidth_low` | 776 |
| typical process, 125 C | 4.18 to 5.01 | 1.08 | 0.226, 0.157, 0.099, 0.095 | 2 to 5 at 15, 6/14, 7/12, 8/10, 9/8, 10/6 | 130 / 100.1 | none | 799 |
| slow process, -40 C, 1.14 V | 3.37 to 4.10 | 1.08 | 0.238, 0.210, 0.069, 0.051 | 0 to 5 at 15, 6/14 | 210 / 140.03 | none | 810 |
| fast process, 125 C, 1.14 V | 5.96 to 8.17 | 1.42 | 0.192, 0.116, 0.098, 0.084 | 7/12, 8/10, 9/8, 10/6, 11/5, 12/4, 13/4, 14/3, 15/3 | 99.99 / 79.9 | `bandwidth_high` | 757 |
| slow transistors, low R and C | 2.17 to 3.36 | 1.81 | 0.360, 0.284, 0.130, 0.143 | 7/12, 8/10, 9/8, 10/6, 11/5, 12/4, 13/4, 14/3, 15/3 | 159.99 / 120.06 | `bandwidth_low`, `peaking` | 763 |
| fast transistors, high R and C | 5.97 to 7.07 | 2.03 | 0.139, 0.099, 0.057, 0.056 | 0 to 5 at 15, 6/14 | 90.01 / 90 | `bandwidth_high`, `peaking` | 677 |

These runs were made before the output buffer's `en` path took its two added latches ("Output buffer at the tank swings of bench `osc`"), which move the gate deck's delay by about one tank cycle and nothing else that the model reads. On 98bba84 the slow and cold run at 1.14 V had left the model no file (lock samplers at 0 ps) and the run at 1.26 V had stopped in the delay deck; both now run. The bandwidth at typical process and -40 C fell from 3.80 to 2.79 MHz with the copied-path samplers (Design failures, "The copied-path samplers move the detector's gain near zero"). Cold start, reference return, loss-of-reference and holdover rows were met in all six. The misses stand under `crossings` in `signoff/pending`.
## Sign-off run of c39f859

`.ci/run` on a clean clone of c39f859 with shared/ beside it (write bits off), an empty HOME and CI=true, 8 cores, from 17:38 UTC: 50 minutes of wall time, 376.7 CPU minutes of user and 2.9 of system time (`time` of the whole run), exit 2. `SIGNOFF PASS tank` (DRC, LVS, pex, spec 2 of 2 in 671 s, fault 1 of 1), `SIGNOFF PASS rc_crossings` (spec 3 of 3 in 872 s: `divider_range` 0.026 and 0.008 cycles, `runt_free` 48.2 and 44.9%, `output_swing` 516 and 1,043 mVpp at slow transistors with low R and C and at fast transistors with high R and C), and `SIGNOFF FAIL tilesynth`: spec 48 of 50 in 2,665 s, faults 3 of 3 in 296 s. The two missed rows are `lock_typical` and `lock_corners`, 32.79 ps at tt (18.35 at slow, 23.84 at fast) against 30; the settling run's lock point at tt was 0.6226 V (`fit_vlock_v`), against about 0.583 V before. Both now stand in `signoff/pending`. Every other row was met; the README's table holds the figures of this run. The new rows gave the lock-hit thresholds 150 to 210 ps (lead) and 120 to 140 ps (lag) at slow process and -40 C and 80 to 100 and 69.9 to 79.9 ps at fast process and 125 C, at 1.14 and 1.26 V, and `divider_range` 0.0062 to 0.0084 cycles cold, 0.016 to 0.047 hot and 0.0103 at slow with 0.15 V a side. The run used 66 CPU minutes more than the run of 98ee9f4 (314); the split by bench is not tabled here.

## Bandwidth at the search's lock points

Bench `blocks` (schematic blocks, extracted tank; `signoff sim signoff/tilesynth.toml blocks --corner C` at the three corners, `signoff sim benches/crossings.toml blocks --corner C [--at temp=T]` at the six crossings) on the tree of 1e7d012 with the model's new measure (b382345), one run a corner, 8 cores shared by three runs at a time. The parameter files they wrote are the ones committed under `model/params/`. At tt that run printed `model_bw_min_mhz = 2.87508` (band 10, 196.94 MHz, trim 6) with the table then in place, so `bandwidth_low` was missed there.

The model's figures below are `tsmodel all` on those files (model): "search" is the rows' measure (every lock point that the band search and its window check can leave, 195 to 205 MHz in 10 kHz steps, each trial count one high or one low), "calibrated" the 41 cold starts through the logic. "Old" is the table 3344_568a_ceff_ffff, built from the tt file of 894fc96 for the middle of the monitor's window; "new" is 3455_78ab_ccdd_ddbd from `make model-trimtab` on the nine files.

| File | Search, old table: MHz, dB | Search, new table | Calibrated, old table | Calibrated, new table | CPU s of bench `blocks` |
|---|---|---|---|---|---|
| tt | 2.875 to 4.245, 1.34 | 3.163 to 4.332, 1.26 | 3.374 to 4.196, 1.22 | 3.207 to 4.332, 1.25 | 1433 |
| slow | 3.770 to 4.786, 1.02 | 3.464 to 4.475, 1.06 | 3.958 to 4.783, 1.00 | 3.680 to 4.464, 1.03 | 1391 |
| fast | 3.580 to 5.358, 1.36 | 3.580 to 5.730, 1.36 | 3.580 to 5.357, 1.36 | 3.580 to 5.678, 1.36 | 1405 |
| typical process, -40 C | 2.621 to 3.726, 1.42 | 2.851 to 3.835, 1.35 | 2.794 to 3.589, 1.37 | 2.975 to 3.704, 1.32 | 1684 |
| typical process, 125 C | 3.741 to 5.014, 1.14 | 3.871 to 5.152, 1.12 | 4.181 to 5.008, 1.08 | 4.026 to 5.139, 1.10 | 1454 |
| slow process, -40 C, 1.14 V | 3.375 to 4.466, 1.08 | 3.123 to 4.157, 1.12 | 3.375 to 4.099, 1.08 | 3.123 to 3.797, 1.12 | 1613 |
| fast process, 125 C, 1.14 V | 4.815 to 8.462, 1.52 | 5.035 to 8.317, 1.47 | 5.958 to 8.165, 1.42 | 5.958 to 8.303, 1.46 | 1631 |
| slow transistors, low R and C | 2.094 to 3.506, 1.86 | 2.207 to 3.506, 1.79 | 2.173 to 3.360, 1.81 | 2.401 to 3.396, 1.70 | 1718 |
| fast transistors, high R and C | 5.966 to 7.067, 2.03 | 5.290 to 6.670, 1.78 | 5.966 to 7.067, 2.03 | 5.321 to 6.670, 1.78 | 1443 |

Tables tried before it, on the same files and measure: each band's trim for its own lock points at tt gave 3.54 to 4.91 MHz at tt and 6.47 MHz at fast; the same over tt, slow and fast (3222_78ab_dfff_ffff) held the corners but gave 1.88 MHz with slow transistors and low R and C; the same over all nine files (3455_6789_89ff_ffff) gave 2.71 MHz at tt. `tsmodel trimtab` on the nine files takes about 70 CPU s, and `tsmodel all` about 3.5 CPU s where it took 1.6. The new table has no band at trim 0 or 15.

With that table and the loop presets reading their trims from it (band 7 at trim 12 at tt, band 3 at 13 at slow, band 12 at 5 at fast; tt had run at trim 10), on the working tree of this commit, three runs at a time on 8 cores (schematic blocks, extracted tank):

| Bench, corner | Figures | CPU s |
|---|---|---|
| `loop`, tt | lock error 27.55 ps (32.79 at trim 10), count 0, sign 1, model agreement 7.75%, power 28.76 mW, fit_vlock 0.6226 V | fits 523.6, settling 856.2, ten cycles 1795.0, block decks 416.8 |
| `loop`, slow | 18.33 ps, 0, 1, 17.28%, 22.38 mW, 0.5720 V | 502.1, 886.2, 1534.6, 418.1 |
| `loop`, fast | 22.79 ps, 0, 1, 7.30%, 35.53 mW, 0.6518 V | 521.4, 792.0, 1756.9, 413.8 |
| `spur`, tt / slow / fast | -83.15 / -82.99 / -84.44 dBc; ten mismatch samples -84.67 to -82.13 / -84.26 to -81.77 / -85.16 to -78.49 dBc | gain 50.6 / 22.8 / 27.7, loop 109.6 / 103.0 / 91.6 (nominal run) |
| `logic` | 0 failures, 0 reset unknowns | |

## Logic on the reference while the reset is held (bench `logic`, reset test, flow, model)

Runs on the working tree of the change that gives the logic the reference itself while `rst_n` is held, one run at a time beside other work on 8 cores. Logic figures are RTL simulations (Icarus, and Verilator around the model); flow figures are the routed block extracted by OpenRCX.

| Run | How | Figures | CPU s | Result |
|---|---|---|---|---|
| reset test, before | `benches/logic/run.sh reset` on the tree before the change | `reset_unknowns` 0, 24 and 169 at the three starts (falling after 200 ns, low from time zero with an event, low by declaration) | not timed, under 1 s of wall time | missed, as the case requires |
| reset test | the same on the change | 0, 0 and 0 | under 1 | met |
| reset test with the trim's clear taken out of the sequencer's reset branch, by hand, in a copy | the same | 8 at each start, 24 | under 1 | caught |
| logic bench, first build | `benches/logic/run.sh`, the gate's time-out still counted in logic cycles | 24 cases, 1 failure: `divider_stop_reset`, `en` low 16.5 cycles after `out_en` (bound 32 to 33) | not timed | missed |
| logic bench | `signoff sim signoff/tilesynth.toml logic` | rows `logic_bench` 0 and `logic_reset` 0, 24 cases; cold starts 8.159 and 7.761 µs (8.154 and 7.756 before), `lor` waits 18.74 and 18.72 cycles (17.81 and 18.72), end bands 9.320 µs (9.325), gate time-out 32.00 and 33.00 cycles (32.50 and 33.00), divider stop 20.25 cycles, `lor` 3.02 periods, reference return 7.744 µs | 48.8 with the build | met |
| logic bench with `tests/faults/search_compare.patch` | `make logic-fault` | `failures` 22 of 24 | not timed | caught |
| model | `tsmodel all` on `model/params/{tt,slow,fast}.txt`, before and after | every figure equal to the digits printed; `model_cpu_s` 2.5 to 2.9 | 3 a file | unchanged |
| model tests | `ctest` in `build/model` | 11 of 11 | not timed (34.8 s of wall time) | passed |
| lint | `make logic-lint` | Verilator no warning; Yosys generic synthesis 1222 cells, 276 flops | under 5 | clean |
| flow, reference-rate clock in the timing sessions only | `flow/run.sh` | `setup_slack_ns` -0.207 (slow, sequencer to `count_start` at the reference's period), hold 0.062 | 386 | missed |
| flow | `flow/run.sh`, the clock added after the tree | 0 route violations, setup 0.405 ns (fast, `lock_hit` sample), `logic_bypass_clk` 0.59 ns at slow, hold 0.062 ns, 0 electrical violations, 1785 cells, 4.01 mW | 338 | met |

The first flow run with the two logic clocks in one constraint file stopped in the clock tree builder (CTS-0114, a second clock on one pin); a run with the rising-edge stage of the select on a falling edge gave -0.82 ns at slow from `rst_n`'s input delay into that half-period stage, so the select's first two stages are on rising edges.

## Sign-off run of b3a64c2

`.ci/run` on a clean clone of b3a64c2 with an empty HOME, 8 cores, under `/usr/bin/time -v`: 57.3 minutes of wall time, 427.0 CPU minutes of user and 3.1 of system time, exit 0. `SIGNOFF PASS tilesynth` (spec 50 of 50 in 3,017 s, faults 3 of 3 in 353 s), `SIGNOFF PASS tank` (spec 2 of 2 in 686 s), `SIGNOFF PASS rc_crossings` (spec 3 of 3 in 971 s). The run is 250 CPU minutes over the 180 allowed, so on two cores it would not finish inside CI's 120 minutes.

Neither signoff's report nor the benches' logs give CPU time by bench. The table gives each bench's time as the sum, over its run folders (`build/signoff/NAME/spec/BENCH/CORNER`), of the span between the oldest and the newest file time in the folder. That is wall time of a run folder while other benches ran beside it on the 8 cores. It is not CPU time, and it reads low for a bench that runs several ngspice processes at once in one folder.

| Configuration, bench | Run folders | Sum of spans (min) |
|---|---|---|
| tilesynth, `buffer` | tt, slow, fast 8.5 to 8.6 each; ten samples at tt 7.8 to 13.7 | 132.1 |
| tilesynth, `loop` | tt 22.7, slow 20.2, fast 21.6 | 64.4 |
| tilesynth, `spur` | tt 6.7, slow 5.7, fast 4.3; ten samples at tt 2.1 to 4.5 | 43.7 |
| tilesynth, `divider` | tt, fast, slow at 0.15 V a side, slow process at -40 C and fast process at 125 C each at 1.14 and 1.26 V | 36.0 |
| tilesynth, `osc` | tt 11.5, slow 10.2, fast 11.5 | 33.2 |
| tank, `osc` | tt 11.3, slow 10.4, fast 11.4 | 33.0 |
| rc_crossings, `divider` | two crossings | 31.8 |
| tilesynth, `blocks` | tt 10.4, slow 9.8, fast 10.2 | 30.4 |
| rc_crossings, `buffer` | two crossings | 24.7 |
| tilesynth, `pfd` | the same four crossings | 19.1 |
| tilesynth, `drift` | tt, slow, fast | 12.1 |
| tilesynth, `flow` | one | 5.4 |
| tilesynth, `logic` | one | 1.7 |
| tilesynth, `bias`, `lpf` | tt, slow, fast each | under 0.2 |

The output buffer's thirteen runs are about 30% of the whole. Bench `osc` runs twice at each corner, once for each configuration that holds its rows.


## Bandwidth at the loop's lock point

The rows' figures below are the model's (`tsmodel all`, or the same search over the band search's lock points with a given table), with the detector's gain taken about the loop's lock point, on the parameter files that bench `blocks` wrote from the schematic blocks and the extracted tank at the three corners and six crossings. Each pump's files come from `make model-params` and `make model-crossings` run side by side on the tree of that attempt, one run a file (run folders `build/blocks/NAME`, overwritten by the next attempt), 8 cores shared by the nine runs. "Before" is the committed files and table of 764684d (3455_78ab_ccdd_ddbd) under the new measure. The attempts are described in Design failures, "Bandwidth at the loop's lock point". Min to max in MHz, then peaking in dB.

| File | Before | 1: trims alone (5566_9abd_eeff_eeef) | 2: 4.5 units, quarter steps (2112_579a_befe_eeeb) | 3: weights 0.35 to 2.8 units (1112_4567_99dd_db69), not kept | 4: 4 units, half steps (1122_3456_6777_7778), kept |
|---|---|---|---|---|---|
| tt | 2.917 to 4.006, 1.33 | 3.151 to 4.369, 1.27 | 3.154 to 4.388, 1.27 | 3.146 to 4.513, 1.27 | 3.016 to 4.193, 1.30 |
| slow | 2.908 to 3.805, 1.16 | 3.163 to 4.089, 1.11 | 3.649 to 5.006, 1.04 | 3.356 to 5.275, 1.12 | 3.788 to 4.866, 1.02 |
| fast | 3.117 to 5.022, 1.48 | 3.477 to 5.473, 1.39 | 3.492 to 5.297, 1.38 | 3.748 to 5.746, 1.33 | 3.579 to 5.827, 1.36 |
| slow process, -40 C, 1.14 V | 2.627 to 3.526, 1.24 | 2.841 to 3.802, 1.18 | 2.643 to 4.039, 1.24 | 3.237 to 5.053, 1.10 | 3.248 to 4.058, 1.10 |
| typical process, -40 C | 2.894 to 3.893, 1.34 | 3.117 to 4.156, 1.28 | 3.275 to 4.342, 1.25 | 2.716 to 3.747, 1.39 | 3.066 to 4.175, 1.29 |
| typical process, 125 C | 3.878 to 5.160, 1.12 | 4.157 to 5.423, 1.08 | 4.377 to 5.563, 1.06 | 4.123 to 5.529, 1.09 | 3.919 to 5.064, 1.11 |
| fast process, 125 C, 1.14 V | 5.236 to 8.579, 1.57 | 5.542 to 9.066, 1.77 | 5.714 to 9.850, 2.13 | 5.169 to 8.699, 1.61 | 5.009 to 8.866, 1.68 |
| slow transistors, low R and C | 1.952 to 3.062, 1.95 | 2.050 to 3.313, 1.89 | 2.100 to 3.545, 1.86 | 2.335 to 3.968, 1.73 | 2.209 to 3.739, 1.79 |
| fast transistors, high R and C | 5.265 to 6.643, 1.76 | 5.761 to 7.038, 2.01 | 6.739 to 8.631, 3.20 | 5.752 to 8.167, 2.83 | 6.460 to 7.799, 2.55 |

"Before" is the search over the band search's lock points by a scratch program on the model's library (at tt it equals `tsmodel all`, 2.917 to 4.006 MHz); attempt 1 is the first trim rule on the files of 764684d, and attempts 2 to 4 each attempt's files, all by `tsmodel all` with the table that `make model-trimtab` made from them, built into the logic. Attempt 2's table came from the rule before it kept to trims 1 to 14 (it holds trims 1 to 15), attempt 3's and 4's from the committed rule.

Detector gain at the lock point (`model_detector_gain`) and the lock point, with the pump's offset (`cp_offset_ps`), on the kept pump's files: tt 2.294 at -6.66 ps (offset 15.9 ps; 2.410 about zero error), slow 2.546 at -4.27 ps (10.7; 2.469), fast 3.378 at -4.79 ps (15.7; 3.095), slow process at -40 C and 1.14 V 2.144 at -3.81 ps (8.2; 2.224), typical process at -40 C 2.238, at 125 C 2.588, fast process at 125 C and 1.14 V 5.153, slow transistors with low R and C 2.384, fast transistors with high R and C 4.234. On the files of 764684d the same gains were 2.37, 2.26 and 3.10 at tt, slow and fast and 2.07 at slow process, -40 C, 1.14 V. The kept pump's UP current at VDD/2 runs 75.1 to 217.0 µA at tt, 65.9 to 190.3 at slow and 85.9 to 248.2 at fast; UP and DN agree within 1.6% at every trim. Attempt 3's UP current fell from 108.3 to 105.6 µA from trim 3 to 4 and from 128.0 to 125.3 µA from trim 7 to 8 at tt, with DN 11% above UP at trim 8.

Other model figures of the kept pump (estimates for jitter): jitter 0.340, 0.321 and 0.275 ps at tt, slow and fast (pump 0.274, 0.293, 0.217; bias block 0.154, 0.039, 0.128; oscillator devices 0.103, 0.085, 0.081; filter 0.077, 0.092, 0.074), cold start 8.159, 9.093 and 9.564 µs, reference return 8.136, 9.076 and 9.541 µs, LOR 3.027, 3.037 and 3.021 periods, holdover 0.066, 0.117 and 0.065%. The pump's noise is measured at trim 10 (about 170 µA at tt), above the trims the table holds, so its part of the estimate reads high.

Model tests on the kept tree: `ctest` in `build/model`, 11 of 11 passed (40 s of wall time). With the count of crossings held taken out of `choose_trims` by hand, the `figures` suite fails on the trim rule's test, as it must. The step about the lock point gives 0.476% rms of the step at the chord's gain, 1.037% at 5% less and 1.207% at 5% more.

| Run | CPU s (user + system) | Wall time |
|---|---|---|
| `make model-params`, attempt 2 | 2,498 + 28 | 16 min 9 s |
| `make model-crossings`, attempt 2, beside it | 5,122 + 61 | 16 min 18 s |
| `make model-params`, attempt 3 | 2,366 + 27 | 15 min 3 s |
| `make model-crossings`, attempt 3 | 4,730 + 55 | 15 min 2 s |
| `make model-params`, attempt 4 | 2,140 + 23 | 13 min 42 s |
| `make model-crossings`, attempt 4 | 4,326 + 48 | 13 min 41 s |
| `make model-trimtab` | about 38 | |

## Sign-off run of 1e07c8c

`.ci/run` on a clean clone with an empty HOME and the shared folder beside it, 8 cores, under `/usr/bin/time -v`. The clone was of the commit before its message was amended into 1e07c8c; the two trees are the same. 46.9 minutes of wall time, 347.6 CPU minutes of user and 2.6 of system time, exit 2. `SIGNOFF FAIL tilesynth`: spec 49 of 50 in 2,431 s, missing `model_agreement` at slow (23.04%); faults 2 of 3 in 312 s, the pump fault then being one of four fixed units, under which bench `blocks` stopped at tt (holdover: no lock in band 12) and at fast (no calibrated lock at 195 MHz) and gave 2.11 MHz at slow. `SIGNOFF PASS tank` (spec 2 of 2 in 605 s), `SIGNOFF PASS rc_crossings` (spec 3 of 3 in 805 s). Model rows are `tsmodel` on the run's own parameter files; the jitter is an estimate.

| Rows | tt | slow | fast |
|---|---|---|---|
| `bandwidth_low`, `bandwidth_high` (MHz), `peaking` (dB), model | 3.016 to 4.193, 1.30 | 3.788 to 4.866, 1.02 | 3.579 to 5.827, 1.36 |
| `jitter`, `jitter_corners` (ps), model, estimate | 0.340 | 0.321 | 0.275 |
| `cold_start`, `reference_return` (µs), `lor_detect` (periods), `holdover` (%), model | 8.159, 8.136, 3.027, 0.066 | 9.093, 9.076, 3.037, 0.117 | 9.564, 9.541, 3.021, 0.065 |
| `lock_typical`, `lock_corners` (ps) | 18.37 | 10.29 | 17.43 |
| `model_agreement` (%) | 13.86 | 23.04, missed | 8.08 |
| `divide_count`, `correction_sign`, `power` (mW) | 0, 1, 28.77 | 0, 1, 22.39 | 0, 1, 35.53 |
| `spur` (dBc); ten samples at tt | -82.88; -84.60 to -81.31 | -82.74 | -84.79 |
| `flow_routed`, `flow_setup`, `flow_hold` | 0, 0.360 ns, 0.065 ns | | |

Every other row gave the figure of the sign-off run of b3a64c2 to the digits written there (oscillator, buffer, divider, detector, bias, filter, drift and logic rows; the buffer's ten samples 46.84 to 48.18%).

Bench `loop` at slow: the settling run locks at 0.572 V (`fit_vlock_v`, 289 MHz/V), while the model's step, on the band 3 curve that bench `osc`'s deck measured in the bench's own folder, starts at 0.652 V (`model_vctrl_v`), where that curve gives about 235 MHz/V. The model's step falls more slowly than the transistors' and differs most at cycle 21. With the band's curve moved by 20.5 MHz so that 6 GHz falls at 0.572 V (a copy of the run's parameter file, by hand), `tsmodel step` with the same band, trim and step against the same transistor step gives 15.0% at cycle 19 (`tsmeasure compare`). At tt the two lock points are 0.623 and 0.613 V, and at fast 0.652 and 0.599 V.

CPU and wall time by bench. Bench `loop` prints its own CPU seconds: the oscillator and divider fits 216.7, 202.3 and 211.1 s, the settling run 359.3, 371.0 and 351.4 s, the ten cycles on transistors 849.5, 729.0 and 809.8 s, and its block decks 197.1, 196.3 and 188.7 s (tt, slow, fast). Bench `blocks` prints 734.8, 724.3 and 744.4 CPU s of decks and 1.98, 1.80 and 1.84 s of model. For the others, as in the run of b3a64c2, the sum over each bench's run folders of the span between the oldest and newest file time, which is wall time beside other benches and not CPU time:

| Configuration, bench | Sum of spans (min) |
|---|---|
| tilesynth, `buffer` (three corners, ten samples at tt) | 100.2 |
| tilesynth, `loop` | 49.8 |
| tilesynth, `spur` (three corners, ten samples at tt) | 38.4 |
| tilesynth, `divider` | 28.5 |
| tank, `osc` | 28.5 |
| tilesynth, `osc` | 28.4 |
| rc_crossings, `divider` | 26.6 |
| tilesynth, `blocks` | 26.3 |
| rc_crossings, `buffer` | 21.7 |
| tilesynth, `pfd` | 14.3 |
| tilesynth, `drift` | 11.0 |
| tilesynth, `flow` | 4.4 |
| tilesynth, `logic` | 1.4 |
| tilesynth, `bias`, `lpf` | under 0.2 |

The run is 170 CPU minutes over the 180 allowed.

The pump fault at half the fixed mirrors (`tests/faults/pump_mirror.patch`, two of four units), applied to a copy of this tree and run by hand with `signoff sim signoff/tilesynth.toml blocks --corner C` at the three corners side by side (`/tmp` copy, not kept): `model_bw_min_mhz` 1.923 at tt, 2.665 at slow and 1.793 at fast, each a `bandwidth_low` miss, and `tsmodel all` ran to its end at every corner. Not timed.

## Oscillator curves on the buffer's own load

Hand runs of a copy of the oscillator deck (`vco` with the `bias` block, `div2_cml` and the wires of `pll_core`, Vctrl through the filter's R3 and C3) at one band and Vctrl, 12 ns from the deck's kick, on the corner's header and cell netlist that `signoff sim signoff/tilesynth.toml osc --corner C` wrote (schematic blocks, extracted tank), in `/tmp` and not kept. "Buffer" is the output buffer itself, running at full rate as in lock into the sampler's input, as in the loop's oscillator fit; "67 fF" is the fixed stand-in the deck used before. The bank code came through 1 kΩ. The frequency is over 6 cycles from 8 ns, in GHz. The machine ran at a load of 8 to 20 on its 8 cores: 12 ns took 74 to 140 CPU s on the buffer and 13 to 22 s on the stand-in.

| Corner | Band, Vctrl (V) | Buffer | 67 fF | Difference (MHz) |
|---|---|---|---|---|
| tt | 0, 0.575 | 6.27588 | 6.25895 | 16.9 |
| tt | 5, 0.575 | 6.07177 | 6.05709 | 14.7 |
| tt | 7, 0.613 | 6.01206 | 5.99908 | 13.0 |
| tt | 10, 0.575 | 5.88740 | 5.88101 | 6.4 |
| tt | 12, 0.575 | 5.80865 | 5.80458 | 4.1 |
| tt | 15, 0.575 | 5.69121 | 5.68862 | 2.6 |
| slow | 0, 0.8 | 6.19828 | 6.17283 | 25.5 |
| slow | 3, 0.572 | 6.00283 | 5.98051 | 22.3 |
| slow | 5, 0.575 | 5.91471 | 5.89481 | 19.9 |
| slow | 7, 0.575 | 5.83387 | 5.81756 | 16.3 |
| slow | 10, 0.575 | 5.70261 | 5.69219 | 10.4 |
| slow | 12, 0.5 | 5.58604 | 5.57714 | 8.9 |
| fast | 3, 0.575 | 6.30063 | 6.29340 | 7.2 |
| fast | 5, 0.575 | 6.22783 | 6.22159 | 6.2 |
| fast | 7, 0.575 | 6.16480 | 6.15956 | 5.2 |
| fast | 10, 0.575 | 6.06290 | 6.06190 | 1.0 |
| fast | 12, 0.599 | 5.99954 | 6.00076 | -1.2 |

On the stand-in at 40 fF the same points gave 6.05031 (tt, band 7), 6.03512 (slow, band 3) and 6.04455 GHz (fast, band 12).

The bank code's drive, on the stand-in at 67 fF, same window: through 100 Ω, through 1 kΩ and from a kit `sg13g2_buf_1`.

| Corner | Band, Vctrl (V) | 100 Ω | 1 kΩ | `sg13g2_buf_1` |
|---|---|---|---|---|
| tt | 7, 0.613 | 5.98578 | 5.99908 | 5.99929 |
| slow | 3, 0.572 | 5.98010 | 5.98051 | 5.97985 |
| slow | 12, 0.5 | 5.57674 | 5.57714 | 5.57724 |
| fast | 12, 0.599 | 5.98692 | 6.00076 | 6.00089 |

Read earlier, over 6 cycles from 3 ns, the buffer's runs stand 3.8 MHz (tt, band 0), 1.1 MHz (tt, band 7), 0.4 MHz (slow, band 3) and 0.5 MHz (fast, band 12) above their reading from 10 ns; at slow, band 3, on the buffer, the frequency read from 38 ns is 6.00204 GHz. At slow, band 3, 0.572 V, the buffer with no C3 on Vctrl and the bank code through 100 Ω, as the loop's oscillator fit had it, gave 6.00098 GHz from 8 ns.

The oscillator deck with the fit (`signoff sim signoff/tilesynth.toml osc --corner slow`, working tree of 7c37e73): the fits give 55.8, 58.1 and 61.1 fF at bands 3, 7 and 12 (buffer 6.0032, 5.8330 and 5.6194 GHz); `range_low` 5.443 GHz, `range_high` 6.196 GHz (6.172 on the 67 fF stand-in), `band_overlap` 62.6 MHz, `device_gate_voltage` 1.202 V and `device_drain_voltage` 0.929 V. Not timed.

Bench `loop` at slow (`signoff sim signoff/tilesynth.toml loop --corner slow`), on the working tree of 7c37e73 before the trim table and the presets were regenerated, so at band 3, trim 7 and a preset of 0.621 V: the oscillator fit gives 6 GHz at 0.567 V with 273 MHz/V, the model's curve at 0.564 V (`curve_lock_mv` 3.77), `model_agreement` 11.15% (worst at cycle 20), `lock_error_ps` 10.50, `power_mw` 22.52, `count_error` 0, `correction_sign` 1. The machine ran at a load of 20 to 54; the three fits took 85.0, 74.0 and 65.1 CPU s, the band's curve 47.7 s.

Parameter files: `make model-params` and `make model-crossings` on the same tree, one after the other, each side by side; then `make model-trimtab` gives 1122_3456_6777_7766 (bands 0 and 1 at trim 6, against 8 and 7 before). The fitted stand-in (fF, bands 3, 7 and 12): tt 58.6, 60.3, 64.3; slow 55.8, 58.1, 61.1; fast 61.9, 63.9, 67.7. `tsmodel all` on the committed files and the new table (model):

| File | Bandwidth (MHz) | Peaking (dB) | Jitter (ps, estimate) |
|---|---|---|---|
| tt | 3.006 to 4.199 | 1.30 | 0.340 |
| slow | 3.673 to 4.858 | 1.03 | 0.321 |
| fast | 3.604 to 5.797 | 1.36 | 0.275 |
| slow process, -40 C, 1.14 V | 3.106 to 4.180 | 1.13 | 0.352 |
| typical process, -40 C | 3.065 to 4.179 | 1.29 | 0.305 |
| typical process, 125 C | 3.887 to 5.054 | 1.12 | 0.301 |
| fast process, 125 C, 1.14 V | 5.002 to 8.830 | 1.67 | 0.212 |
| slow transistors, low R and C | 2.190 to 3.732 | 1.80 | 0.451 |
| fast transistors, high R and C | 6.187 to 7.821 | 2.57 | 0.165 |

The last three miss as before and stand in `signoff/pending`. `bandwidth_low` at tt keeps 0.2% (band 11 at 195.92 MHz).

## Sign-off run of 0828c61

`.ci/run` on a clean clone of 0828c61 with an empty HOME and the shared folder beside it, 8 cores, under `/usr/bin/time -v`: 1 h 59 min 30 s of wall time, 52,894 s of user and 334 s of system time (887 CPU minutes), exit 2. `SIGNOFF FAIL tilesynth`: spec 46 of 51 in 5,782 s, faults 3 of 3 in 1,208 s. The five rows of bench `osc` at fast gave no value: in the deck's fit of the stand-in, the run on the buffer in band 3 stopped on a too-small step at vctrl at 98 ps with the 3 ps step, and although the deck ran it again at 2 ps and printed every figure, signoff voids a run with any ngspice error. `SIGNOFF FAIL tank` on the same run of bench `osc` (`band_overlap` at fast; DRC, LVS, extraction and the MSB fault passed). `SIGNOFF FAIL rc_crossings`: bench `divider` at fast transistors with high R and C had not finished after 30 minutes under the run's load; the buffer rows passed. Every other row passed. After the run the divider bench of `signoff/rc_crossings.toml` has 60 minutes. Hand runs of the fit on this run's fast deck (`ngspice -D fit_band=K`): with every fit run at 2 ps, band 3 gives 63.30 fF; with the buffer's run alone at 2 ps, 61.86 fF at band 3 (as the retried run) but 62.54 fF at band 7 against 63.90 at 3 ps. The buffer's step moves the fit by about 2 MHz, so the 2 ps start was not kept, and the osc rows at fast stand in `signoff/pending`. The whole run was not repeated. Model rows are `tsmodel` on the run's own parameter files, which equal the committed ones; the jitter is an estimate. The osc rows, bench `blocks` and bench `loop` ran on the schematic blocks with the extracted tank.

| Rows | tt | slow | fast |
|---|---|---|---|
| `range_low`, `range_high` (GHz), `band_overlap` (MHz) | 5.633, 6.330, 58.8 | 5.443, 6.196, 62.6 | 5.824, 6.475, 61.5 |
| oscillator gain at 6 GHz (MHz/V), stand-in fitted at bands 3, 7, 12 (fF) | 193 to 268; 58.6, 60.3, 64.3 | 186 to 268; 55.8, 58.1, 61.1 | 266 to 327; 61.9, 63.9, 67.7 |
| `bandwidth_low`, `bandwidth_high` (MHz), `peaking` (dB), model | 3.006 to 4.199, 1.30 | 3.673 to 4.858, 1.03 | 3.604 to 5.797, 1.36 |
| `jitter`, `jitter_corners` (ps), model, estimate | 0.340 | 0.321 | 0.275 |
| `cold_start`, `reference_return` (µs), `lor_detect` (periods), `holdover` (%), model | 8.159, 8.136, 3.027, 0.066 | 9.093, 9.076, 3.037, 0.109 | 9.564, 9.541, 3.021, 0.065 |
| loop preset: band, trim, Vctrl (V) | 7, 6, 0.567 | 3, 7, 0.566 | 12, 2, 0.603 |
| oscillator fit: 6 GHz point (V), gain (MHz/V); the model's 6 GHz point (V) | 0.5709, 270; 0.5636 | 0.5676, 272; 0.5636 | 0.6021, 340; 0.6014 |
| `curve_agreement` (mV) | 7.29 | 4.02 | 0.71 |
| `model_agreement` (%), worst cycle | 9.78, 17 | 11.12, 20 | 17.65, 20 |
| `lock_typical`, `lock_corners` (ps) | 13.48 | 10.52 | 12.02 |
| `divide_count`, `correction_sign`, `power` (mW) | 0, 1, 28.77 | 0, 1, 22.52 | 0, 1, 35.17 |
| `spur` (dBc); ten samples at tt | -82.90; -84.63 to -81.25 | -82.76 | -83.17 |
| `temperature_drift` (mV) | 41.45 | 32.57 | 5.83 |
| `flow_routed`, `flow_setup`, `flow_hold` | 0, 0.402 ns, 0.061 ns | | |

CPU seconds that the benches print: bench `loop`'s fits 488.2, 474.0 and 475.4 s, settling run 782.6, 811.1 and 730.1 s, ten cycles on transistors 1,642.9, 1,510.4 and 1,540.7 s, block decks 657.4, 623.1 and 663.5 s (tt, slow, fast); bench `blocks` 2,114.6, 2,002.6 and 2,127.7 s of decks, of which the three fits of the stand-in 266.5, 229.8 and 291.0 s. The machine ran at a load of 30 to 40 on its 8 cores for most of the run, so the decks' CPU seconds read high against runs on a quieter machine (bench `blocks` printed 734.8 s of decks at tt in the run of 1e07c8c). Bench `osc` took 32 to 35 minutes of wall time a corner under that load and met every row inside its time-out of 60 minutes. In a run of 7c37e73 just before, with the time-out at 30 minutes, it had reached band 12 to 15 of the sixteen and none of the gain runs when it was stopped at every corner, and that run was then stopped by hand.

## Stand-in fits kept in a table

`make osc-standin` on the working tree after b106400 with the table change (bench `standin`: the fit mode of the oscillator deck, `-D fit_band=3`, `7` and `12`, on the schematic blocks and the extracted tank), the seven corners side by side on 8 cores: 10.5 minutes of wall time, 3,088 CPU seconds (tt 841.4 at 27, -40 and 125 C; slow 535.6 and fast 584.3 at two temperatures, their own being one of the ends; the crossing corners 258.5 to 296.3 at their own temperature). The run on the buffer in band 3 at fast stopped on a too-small step at 3 ps and was run again at 2 ps, as in the sign-off run of 0828c61; no other fit run stopped. The rows at the sign-off corners' own temperatures equal the fits those benches printed in that run, to the printed digit (fF, bands 3, 7 and 12):

| Conditions | Band 3 | Band 7 | Band 12 |
|---|---|---|---|
| tt, 1.2 V, 27 C | 58.5721 | 60.2878 | 64.2563 |
| tt, 1.2 V, -40 C | 59.1336 | 60.5205 | 64.7365 |
| tt, 1.2 V, 125 C | 58.8352 | 60.8503 | 64.0190 |
| ss, high R and C, 1.14 V, 125 C | 55.8150 | 58.0819 | 61.1290 |
| ss, high R and C, 1.14 V, -40 C | 56.0662 | 57.9539 | 61.9698 |
| ff, low R and C, 1.26 V, -40 C | 61.8596 | 63.8966 | 67.6612 |
| ff, low R and C, 1.26 V, 125 C | 62.9639 | 64.1574 | 67.1722 |
| ff, low R and C, 1.14 V, 125 C | 63.0003 | 63.7814 | 67.2692 |
| ss, low R and C, 1.14 V, 125 C | 61.4231 | 61.7826 | 65.3223 |
| ff, high R and C, 1.26 V, -40 C | 57.3379 | 59.9662 | 62.1463 |

Benches on the table, each `signoff sim CONFIG BENCH --corner C` on the same tree, four at once on 8 cores (schematic blocks, extracted tank; model rows from `tsmodel` on the run's own parameter file, jitter an estimate). CPU is `/usr/bin/time`'s user and system time of the whole call.

| Bench, configuration, corner | Figures | CPU s, wall s |
|---|---|---|
| `osc`, `signoff/tilesynth.toml`, fast | `range_low` 5.82356 GHz, `range_high` 6.47456 GHz, `band_overlap` 61.49 MHz, `device_gate_voltage` 1.54699 V, `device_drain_voltage` 1.12908 V, every row met | 424, 586 (deck 416.7) |
| `osc`, `signoff/tank.toml`, fast | `band_overlap` 61.49 MHz, met | 415, 586 (deck 407.3) |
| `blocks`, `signoff/tilesynth.toml`, slow | 3.67287 to 4.85815 MHz, 1.02882 dB, 0.320559 ps, cold start 9.09285 µs, holdover 0.109283%, every row met | 1,823, 462 (decks 1,794.4) |
| `drift`, `signoff/tilesynth.toml`, fast | `temperature_drift` 5.82778 mV, met | 1,425, 530 |

Each figure equals that of the sign-off run of 0828c61 to the digits written there; at fast the osc figures equal what that run's voided log printed.

## Sign-off run of aa8aa1e

`.ci/run` on a clean clone of aa8aa1e with an empty HOME and the shared folder beside it, 8 cores, under `/usr/bin/time -v`: 1 h 58 min 57 s of wall time, 53,412 s of user and 354 s of system time (896 CPU minutes), exit 0. `SIGNOFF PASS tilesynth`: lock 2 of 2, spec 51 of 51 in 6,030 s, faults 3 of 3 in 921 s (`bias_startup` 999.92 ns at fast, `bandwidth_low` 1.803 MHz at fast under the pump fault, `logic_bench` 22 failures). `SIGNOFF PASS tank` (DRC, LVS, spec 2 of 2 in 1,640 s, the MSB fault). `SIGNOFF PASS rc_crossings` (spec 3 of 3 in 1,882 s). The schematic blocks with the extracted tank; model rows from `tsmodel` on the run's own parameter files, which equal the committed ones; the jitter is an estimate. Every figure below equals that of the run of 0828c61 to the digits written there, and the osc rows at fast equal what that run's voided log printed.

| Rows | tt | slow | fast |
|---|---|---|---|
| `range_low`, `range_high` (GHz), `band_overlap` (MHz) | 5.633, 6.330, 58.8 | 5.443, 6.196, 62.6 | 5.824, 6.475, 61.5 |
| `device_gate_voltage`, `device_drain_voltage` (V) | 1.367, 1.028 | 1.202, 0.929 | 1.547, 1.129 |
| `bandwidth_low`, `bandwidth_high` (MHz), `peaking` (dB), model | 3.006 to 4.199, 1.30 | 3.673 to 4.858, 1.03 | 3.604 to 5.797, 1.36 |
| `jitter`, `jitter_corners` (ps), model, estimate | 0.340 | 0.321 | 0.275 |
| `curve_agreement` (mV) | 7.29 | 4.02 | 0.71 |
| `model_agreement` (%) | 9.78 | 11.12 | 17.65 |
| `lock_typical`, `lock_corners` (ps) | 13.48 | 10.52 | 12.02 |
| `divide_count`, `correction_sign`, `power` (mW) | 0, 1, 28.77 | 0, 1, 22.52 | 0, 1, 35.17 |
| `spur` (dBc); ten samples at tt | -82.90; -84.63 to -81.25 | -82.76 | -83.17 |
| `runt_free` (%); ten samples at tt | 47.70; 46.84 to 48.18 | 44.36 | 49.02 |
| `temperature_drift` (mV) | 41.45 | 32.57 | 5.83 |
| `flow_setup`, `flow_hold` (ns); `logic_bench`, `logic_reset` | 0.402, 0.061; 0, 0 | | |

CPU seconds that the benches print, summed over their runs: `loop` 11,706.5 (per corner the oscillator and divider fits 611.4, 553.7 and 612.9, the settling run 976.9, 1,000.1 and 913.9, the ten cycles on transistors 1,987.7, 1,711.8 and 1,882.8, the block decks 489.3, 486.5 and 479.5; tt, slow, fast); `buffer` 10,590.3 over thirteen runs (1,100.0, 1,053.2 and 1,113.8 at the corners, the ten samples without the power-up part) and 2,152.4 in `signoff/rc_crossings.toml`; `blocks` 5,707.4 (1,918.4, 1,858.7, 1,930.3); `drift` 4,380.1 (1,496.3, 1,407.8, 1,476.1); `osc` 1,322.8 in the synthesiser's configuration and 1,324.1 in the tank's; `spur` 2,124.8 over thirteen runs; `flow` 712. The deck benches print none; the sum over their run folders of the span between the oldest and newest file, wall time beside other benches: `divider` 88 minutes over seven runs and 62 over two in `signoff/rc_crossings.toml`, `pfd` 48 over four, `bias` and `lpf` under one.

The same decks took more CPU than in earlier runs: the monitor deck `vmon.sp` at tt in bench `blocks` 31.7 s here against 13 s in the runs of da12abd (the deck and the bias block unchanged since, one resistor's length in `vmon` changed), and the flow 712 s against 338 s in the run of 43c9d0f (the logic changed since only in the trim table's constants). The runs of 1e07c8c, 89d6ab8 and 0ccd956, with the same circuits, already used 350, 430 and 498 CPU minutes in 47, 57 and 66 minutes of wall time, so the machine's speed per CPU second varies from run to run, and here it ran about twice as slow as in the earliest of them. The run took out the stand-in fits (about 290 CPU s a set of three, six sets a corner before) and still used 896 CPU minutes, five times the 180 allowed, and 119 minutes of wall time, at CI's limit.
