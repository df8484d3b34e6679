# Loop bench in two runs

The whole loop on transistors costs about 10 CPU seconds per simulated ns, so a settling run from a 100 ps phase error would take close to an hour a corner. `run.sh` replaces it with two runs, as the specification allows. It is the command of the sign-off bench `loop` (`make loop-two-run`) and runs the four decks of this folder in `$SIGNOFF_DIR`.

## Decks and parameters

Each deck (`vcofit.sp`, `divfit.sp`, `settle.sp`, `incycle.sp`) is a plain ngspice deck. It includes `header.spice` and `netlist.spice`, which the script links into the run folder from the corner's files, `levels.spice` with `vco` and `pll_core`, `controls.spice` for the control pins, and `tworun_params.spice`, which the script writes for the circuit; the settling run also includes `divfit_params.spice`, written after the divider fit, which the ten-cycle run does not wait for. The parameter files hold the values that change with the corner or come from an earlier run:

| Parameter | Meaning | Written |
|---|---|---|
| `band0` to `band3`, `trim0` to `trim3` | band and trim bits of the preset: each trim pin tied to a rail through 100 ohm, each band pin driven by a kit `sg13g2_buf_1` from a rail, as the logic drives the bank code | at the start |
| `fref`, `ftarget` | 200 MHz reference and 6 GHz target | at the start |
| `vkick_p`, `vkick_n` | tank start-up `.ic`, 0.1 V either side of the supply | at the start |
| `vc_low`, `vc_mid`, `vc_high` | Vctrl points of the oscillator fit, `vc_mid` being the preset | at the start |
| `vcm`, `amp` | common mode and amplitude of the tank swing at the preset | after vcofit |
| `fit_f0`, `fit_gain`, `fit_curve`, `fit_vlock` | fitted oscillator and its 6 GHz point, which presets both loop filters | after vcofit |
| `div_delay_cycles` | divider delay in tank cycles, for `tw_div30` | after divfit, in `divfit_params.spice` |

Values that only the control blocks need are control-language variables, given on the command line with `ngspice -D name=value`, because `.param` values are not visible inside `.control`:

| Variable | settle | incycle | Use |
|---|---|---|---|
| `tlook` | 12e-9 | 14e-9 | time at which the reference is placed |
| `tstop` | tlook + 16 ns + 5 ns a cycle | same | `tran` stop time |
| `cycles` | `SETTLE_CYCLES` (100) | 10 | reference cycles after release |
| `error` | 100e-12 | 20e-12 | preset lead of the reference |
| `delay` | `refbuf` delay of divfit + 50 ps | not given: the deck takes the delay from its own early reference edges, as divfit does, and adds 50 ps | reference buffer allowance |
| `vsupply`, `vhalf` | 1.2, 0.6 | same | reference pulse level and crossing threshold |
| `out` | settle.txt | incycle.txt | waveform file |
| `tmax` | 10p | 3.3p | maximum step |

`vcofit.sp` takes `tmax` and `point` and `divfit.sp` takes `tmax` and `vhalf`.

A deck can be run by hand in a run folder of the script, for example `ngspice -D tlook=12e-9 -D tstop=7.8e-08 -D cycles=10 -D error=100e-12 -D delay=<delay> -D vsupply=1.2 -D vhalf=0.6 -D out=settle.txt -D tmax=10p -b settle.sp`.

## Fits

Two short transistor runs at the corner come first.

- `vcofit.sp` runs `vco` with the real `bias`, `div2_cml` and `outbuf`, the estimated wires of `pll_core` on its tank and copies of the filter's R3, C3 and wire on Vctrl, at the preset band and at the preset Vctrl and 60 mV either side, one point a process at once (`-D point=0`, `1` or `2`, runs `vcofit0` to `vcofit2`). The frequency is taken over 8 to 12 ns, after most of the drift of the gate bias. A quadratic through the three points gives the model's f(Vctrl) and the Vctrl of 6 GHz (`fit_vlock_v`). Bench `loop` sets that point against the 6 GHz point of the model's curve for the band (`curve_lock_mv`, row `curve_agreement`).
- `divfit.sp` drives the divider chain, wired as in `pll_core`, from a tank stand-in at 6 GHz with the fitted swing and loads `div_clk` with the detector and the logic. It gives the delay from the tank edge to `div_clk` (`fit_div_delay_ps`), the delay of `refbuf` from the source edge (`fit_ref_delay_ps`) and the 10 to 90% rise and fall of `div_clk` on its last edges (`fit_div_rise_ps`, `fit_div_fall_ps`).

## Settling run

`settle.sp` has `bias`, `refbuf`, `pfd`, `cp`, `lpf` and `vmon` on transistors. The oscillator and the divide-by-30 are the subcircuits `tw_vco` and `tw_div30` of `stand_ins.spice`. `tw_vco` integrates only the departure from 6 GHz, so its phase stays exact over a long run, and `tw_div30` rises when the cycle count, delayed by the fitted divider delay, passes a multiple of 30. Its output drives `div_clk` through a kit `sg13g2_buf_2`, the output cell of `div23_cmos`, because the detector's input buffer is slower on a slower edge: from a bare source with a 35 ps edge, the settling run at slow held a static +25.9 ps that the real chain's 100 ps edge does not give. The settling run measures the rise and fall of `div_clk` on its last edges as the divider fit does (`settle_div_rise_ps`, `settle_div_fall_ps`), and the script stops when either differs from the fit's by more than 10%. On the tree of 0ef75b8 the two agreed within 3% at every corner: rise 98.4, 67.1 and 45.5 ps against 100.3, 68.4 and 45.7 ps, fall 82.7, 55.1 and 39.7 ps against 83.0, 54.7 and 38.7 ps at slow, tt and fast (read from the waveforms of the runs in Loop runs, section "Lock error of the settling run, split by source"). A run with `cml2cmos` and `div23_cmos` on transistors, clocked from a stand-in of the last CML cell's output, gave a `lock_error_ps` only 0.05, 0.07 and 0.08 ps above the bench's deck at slow, tt and fast, so the row judges the detector, the pump and the loop rather than the stand-in (Loop runs). The bias rails carry the gates of the tails that the models replace, and Vctrl carries an estimated 150 fF of varactor channel.

The filter starts at the fitted 6 GHz point (`fit_vlock_v`) with the detector held clear, so the run settles the phase step alone. At 12 ns the run stops, takes the divider period from its last two edges and places the reference so that its first edge after release leads the predicted divider edge by 100 ps, then resumes for 100 reference cycles. At the slow corner R1·C1 is about 530 ns, and the loop's zero leaves a slow tail after the fast part of the step response. The error swings through zero after about 20 cycles to its deepest point, -23 ps (slow) to -30 ps (tt), between cycles 40 and 60, and is still recovering at cycle 100, towards the static offset of the detector and pump at the lock point (about -11 ps at slow and -14 ps at tt and fast, divider early). `lock_error_ps` comes from this run, so it holds that offset plus what is left of the tail, 4 to 12 ps.

## Ten cycles on transistors

`incycle.sp` is `pll_core` whole, with the filter preset at `fit_vlock_v`, which is the value the settling run converges to. The script checks after both runs that the settling run ended within 20 mV of it. Until it is placed, the reference runs from 1 ns with the detector held clear, and its third rising edge (11 ns) gives the reference buffer's delay (`incycle_ref_delay_ps`, taken as divfit takes it); an extra source for these pulses, in series with the reference, left the deck with no operating point under any solver setting of the probe at tt, so the reference source itself carries them, so the run needs only the oscillator fit and starts beside the divider fit. The reference is placed in the same way at 14 ns with the divider lagging by 20 ps, and ten reference cycles follow the release. `count_error`, `correction_sign` and `power_mw` come from this run.

The two loop runs are independent and run at once, one thread each; the ten-cycle run, the longest, starts as soon as the oscillator fit is done.

## Presets

Band, trim and Vctrl per corner are fixed in `benches/loop/presets.sh`, which the whole-loop bench shares. The band is the one whose 6 GHz point on the oscillator bench is nearest the middle of the pump's window (0.35 to 0.80 V), Vctrl is that point, and the trim is the logic's own table entry for the band (`rtl/trim_table.svh`). The fits start from this Vctrl, and both loop runs start from the fitted 6 GHz point.

| Corner | Band | Vctrl preset (V) | Trim |
|---|---|---|---|
| tt | 7 | 0.567 | 6 |
| slow | 3 | 0.566 | 7 |
| fast | 12 | 0.603 | 2 |

A point of the oscillator fit whose transient stops short on a too-small step is run once more at a 2 ps step, and the log says so (`note: point N retried at a 2 ps step`); the script fails on any other stop.

## Start

Every deck starts from a known state with the default solver, as the decks of bench `blocks` do (its page, section Start). The script first runs `bias_op.sp` of bench `blocks` in its folder and writes the `bias` block's node voltages as `.ic` lines, by name for the decks that hold the block themselves (`bias_ic.spice`) and under `xcore` for the ten-cycle deck (`bias_ic_core.spice`, with the tails' filtered gate `xvco.vtail` at `vbg`). The latch states come from `benches/lib`, under `xcore` in `core_state.spice` for the ten-cycle deck. Every clock is static at t = 0 and the detector is held clear until release, and each deck then runs one `tran`.

| Deck | Start |
|---|---|
| `vcofit.sp` | bias `.ic`, tank kicked by `.ic`, `div2_state.spice`, `outbuf_on.spice` (the buffer's flip-flops are out of reset, since `bias_en` is `en`) |
| `divfit.sp` | bias `.ic`, `div2_state.spice`, `chain_state.spice`, detector held clear |
| `settle.sp` | bias `.ic`, filter and stand-in phase by `.ic`, detector held clear |
| `incycle.sp` | bias `.ic` under `xcore`, filter and tank by `.ic`, the chain and the running buffer from `core_state.spice`, detector held clear |

## Figures

| Figure | Run |
|---|---|
| `fit_f0_ghz`, `fit_kvco_mhz_v`, `fit_vlock_v` | vcofit (frequency at the preset Vctrl, gain and Vctrl at 6 GHz) |
| `fit_div_delay_ps`, `fit_ref_delay_ps`, `fit_div_rise_ps`, `fit_div_fall_ps` | divfit |
| `incycle_ref_delay_ps` | incycle, the reference buffer's delay from its third early edge |
| `lock_error_ps`, `settle_preset_error_ps`, `settle_vctrl_v`, `settle_div_rise_ps`, `settle_div_fall_ps` | settle |
| `count_error`, `correction_sign`, `power_mw`, `incycle_preset_error_ps` | incycle |
| `fit_cpu_s`, `settle_cpu_s`, `incycle_cpu_s` | CPU seconds of each |

Every run uses trapezoidal integration and one thread. The fits and the ten cycles on transistors take a maximum step of 3.3 ps (1/50 of a 6 GHz cycle). The settling run has nothing at the tank's rate, since `tw_vco` gives only the phase, so it takes 10 ps; against 3.3 ps on the same deck at tt this moved the offsets of the first nine reference cycles by under 0.3 ps and halved the CPU time (98 against about 190 CPU s for ten cycles), and its `lock_error_ps` is taken without an oscillator column. The tank is the drawn tank's extracted netlist in every deck that holds it, and every other block is its schematic.

## Results

Every run of this bench is recorded, with its CPU time, in Loop runs.
