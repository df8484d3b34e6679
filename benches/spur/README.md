# Reference spur bench

The reference spur comes from the pump's ripple on Vctrl at 200 MHz, which frequency-modulates the oscillator. Bench `spur` (`run.sh`, run by `signoff sim signoff/tilesynth.toml spur`) measures the oscillator's gain at the corner on transistors, closes the detector, pump and filter on transistors through that gain, and reads the ripple at the varactor node once the loop sits at its static phase offset. For narrow-band FM each sideband is half the modulation index, so

    ref_spur_dbc = 20 log10(Kvco * A / (2 * fref))

where A is the amplitude of the 200 MHz component of Vctrl and Kvco the gain in Hz/V at the lock point. The specification's limit of -42 dBc is about 13 mV of ripple at 250 MHz/V.

## Oscillator gain

`gain.sp` runs `vco` on the corner's netlist (the drawn tank's extracted netlist), with the `bias` block, `div2_cml` and Vctrl behind copies of R3 and C3. The output buffer's tank side is the oscillator bench's estimate of 67 fF a side, because with the real `outbuf` a run costs about eight times the CPU. Three runs of 6 ns each hold Vctrl at the preset of `benches/loop/presets.sh` and 60 mV either side, two at once. A run that stops short on a too-small step is run once more at a 2 ps step. The frequency is taken over 3 to 6 ns, and a quadratic through the three points gives the 6 GHz point (`vlock_v`) and the gain there (`kvco_mhz_v`). The core's gate bias still drifts then, by under 1.5 MHz from 2 to 8 ns at tt, but it moves the three points together.

Mismatch can move the 6 GHz point well away from the preset: in one of ten samples at tt, band 7 stayed under 6 GHz up to 0.80 V. Where the quadratic puts the 6 GHz point outside the three points, the fit is taken again around it, and where it lies outside the pump's window (0.35 to 0.80 V) the band is stepped once towards 6 GHz with that band's trim from the logic's reset table (`rtl/trim_table.svh`), as calibration would. Each fit is three runs, and `gain_fits` counts them.

## Loop deck

`loop.sp` holds `bias`, `refbuf`, `pfd`, `cp`, `lpf` and `vmon` on transistors, wired as in `pll_core`, with the band's trim. The oscillator and the divide-by-30 are the stand-ins of `stand_in.spice`. `spur_vco` integrates the departure from 6 GHz into a phase node and loads Vctrl with an estimated 0.15 pF of varactor channel. `spur_div` turns that phase into a divider edge through a kit `sg13g2_buf_2`, the output cell of `div23_cmos`, so the detector sees the real chain's edge.

Left to itself from a zero phase error, the loop takes a long time to reach its static phase offset, and the ripple depends on that offset. At tt a plain closed-loop run was still 2.8 ps from its rest after 30 cycles and 0.9 ps after 40, and its 200 MHz ripple fell from 245 to 120 µV on the way. The deck therefore finds the offset first:

1. The filter starts at the fitted lock point with the detector held clear. The reference's first edge gives the buffer's delay, and the reference is placed so that its next edge meets the next divider edge, half a period after the detector is released.
2. For `lock_cycles` (6) reference cycles the oscillator follows only the voltage across R1, at eight times the measured gain (`spur_boost`). This type-I loop comes to rest where the net pump charge is zero, which is where the real loop rests, and at tt it comes within about 3 ps of it in six cycles.
3. At the switch the oscillator takes the measured gain and curve around C1's mean voltage over the last cycle, so the real loop goes on from that point. C1 moves by about 0.1 mV in step 2.
4. After one more cycle, two reference periods of Vctrl are read by `tsmeasure spur`, which fits a line and the first three harmonics of 200 MHz together, so the loop's remaining drift does not leak into the spur.

`offset_change_ps` is the change of the phase offset over the two measured periods, and `drift_mv_us` the slope of Vctrl there. Both show how close the loop was to rest.

## Start

Both decks start from the `bias` block's own operating point at the corner: the script runs `bias_op.sp` of bench `blocks` in its folder first and writes its node voltages as `.ic` lines (`bias_ic.spice`). `gain.sp` also gives the divide-by-2 one of its states (`div2_state.spice` of `benches/lib`), since on the kicked but static tank both its latches hold either state. `loop.sp` holds the detector clear until release, which also clears its lock samplers, and its reference is static until its first edge. Each deck then runs one `tran` with the default solver.

## Parameters and switches

The script writes `spur_params.spice` (band and trim bits, `hiz`, `fref`, `spur_boost`, then `spur_gain`, `spur_curve` and `spur_vlock`) and, for each fit, `gain_points.spice` with the three control voltages. The loop deck takes `tlook`, `tstop`, `tmax`, `lock_cycles`, `vsupply`, `vhalf` and `out` as control-language variables (`ngspice -D`), as the two-run decks do.

| Variable | Default | Use |
|---|---|---|
| `SPUR_HIZ` | 0 | 1 tri-states the pump, so that only the simulator's floor is left on Vctrl. The run then prints Vctrl's peak-to-peak swing over the measured periods (`floor_swing_nv`) and the sideband that swing would give as a 200 MHz tone (`floor_bound_dbc`), because its 200 MHz part lies below the nine digits of the waveform file, which `tsmeasure spur` refuses. |
| `SPUR_LOCK_CYCLES` | 6 | reference cycles in the type-I mode |
| `SPUR_SETTLE_CYCLES` | 1 | cycles between the switch and the measured periods |
| `SPUR_PERIODS` | 2 | reference periods measured |
| `SPUR_TMAX` | 10p | largest step of the loop deck |

Every run uses trapezoidal integration and one thread. A mismatch sample draws its own devices in each deck, and the oscillator's gain is measured on the sample's own tank.

## Figures

| Figure | Meaning |
|---|---|
| `ref_spur_dbc` | sideband at 200 MHz from the carrier |
| `ripple_uv` | amplitude of the 200 MHz component of Vctrl |
| `harmonic2_dbc`, `harmonic3_dbc` | sidebands at 400 and 600 MHz |
| `drift_mv_us` | slope of Vctrl over the measured periods |
| `kvco_mhz_v`, `vlock_v` | gain and 6 GHz point of the oscillator fit |
| `band`, `trim`, `gain_fits` | band and trim the loop ran in, and the number of three-point fits it took |
| `center_v` | C1's mean at the switch, the stand-in's new center |
| `first_error_ps` | divider minus reference at the first edges after release |
| `static_offset_ps`, `offset_change_ps` | phase offset at the last measured edge, and its change over the measured periods |
| `gain_cpu_s`, `loop_cpu_s` | CPU seconds of the gain runs and of the loop deck |

The runs, their CPU times and the simulator's floor are recorded in Loop runs, section "Reference spur (bench `spur`)".
