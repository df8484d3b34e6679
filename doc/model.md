# Loop model

The loop model is an event-driven C++ simulation of the whole PLL at one corner. It advances from edge to edge (reference, divider, detector timers, logic clock), solves the loop filter exactly between edges, and runs the real start-up logic, `rtl/pll_logic.sv`, Verilated into the same library. Everything it knows about the circuits comes from one parameter file that bench `blocks` measures at the corner (see the model parameter file page), so a figure of the model is only as good as that file. Every figure from it says that it is from the model.

We use it for what the transistors cannot reach in CI time: cold start with the band search, reference loss and return, holdover, the bandwidth and peaking of every band, the jitter estimate, and the phase-step response that bench `loop` holds against the transistor settling run.

## Building and running

| Command | What it does |
|---|---|
| `make model` | configures and builds `build/model` (library `tilesynth_model`, `tsmodel`, tests) |
| `make model-test` | runs the tests under ctest |
| `make model-tt` | `tsmodel cold` at 200 MHz and `tsmodel all` from `model/params/tt.txt`, in under a second of CPU |

The library needs Eigen (Debian's `libeigen3-dev`), the tests need doctest (`doctest-dev`), and the build runs Verilator's CMake `verilate()` on every `rtl/*.sv` with `rtl/` on the include path. Another CMake project uses the model with `add_subdirectory(<path>/model model)` and links `tilesynth_model`; the tests and `tsmodel` are then left out.

## Filter

The filter has three nodes: C1 behind R1, the pump node on C2, and Vctrl on C3 behind R3. With the pump current I constant between two events,

    C1 dV1/dt = (Vp - V1)/R1 + park (Vpark - V1)/Rpark + (1 - park) Ileak
    C2 dVp/dt = I - (Vp - V1)/R1 - (Vp - Vc)/R3
    C3 dVc/dt = (Vp - Vc)/R3

which is dx/dt = A x + b. A is an RC network's matrix, so its eigenvalues are real and not positive, and we diagonalise it once for each state of `park`. Between events each mode evolves as z(t) = e^(λt) z0 + β (e^(λt) - 1)/λ, with β t for the zero mode of the unparked network. This is the exact solution, not a time step; a test holds it against the exponential of the augmented matrix [A b; 0 0] from Eigen's MatrixFunctions.

## Oscillator and divider

Each band's frequency against Vctrl is a monotone cubic through the `osc_vctrl_v` points (Fritsch-Butland slopes inside, the end chords at the ends) and a straight line with the end slope outside them. The oscillator runs from `bias_startup_ns` after `en` rises until `en` falls, and `scale_oscillator` multiplies every band for test cases.

The divider counts oscillator cycles. The phase over a stretch between events is the integral of f(band, Vctrl(t)), taken by five-point Gauss-Legendre on pieces no longer than 1 ns or two time constants of the fastest filter mode. When the count reaches 15 or 30 cycles we find the crossing by Newton's method on that integral, bracketed by bisection, to 1e-9 of a cycle. `div_clk` then falls or rises `div_delay_ps` later, plus the fixed-seed uniform jitter of `jitter_divider` when it is set.

## Detector and pump

The reference reaches `ref_clk` `ref_delay_ps` after the input edge. A rising `ref_clk` sets UP and a rising `div_clk` sets DN. Once both are set they reset together `pfd_reset_ps` later, and that pair gives the phase error (divider edge minus reference edge). `pfd_clr` holds both low.

| Detector state | Current into the filter |
|---|---|
| `hiz` high | `cp_leak_na` |
| guard has forced the pump off | 0 |
| UP alone, after the dead zone | UP current of the trim |
| DN alone, after the dead zone | minus the DN current of the trim |
| both set | mean current × `cp_offset_ps` / `pfd_reset_ps` |
| neither | 0 |

The leading side starts to deliver current only `pfd_dead_zone_ps` after its edge, so an error under the dead zone moves no net charge. While both are set we spread the measured static offset over the reset width, so that every pulse pair at zero error leaves the offset's charge, as on the pump bench.

`lock_hit` comes from two sampling flops. The reference flop samples UP `pfd_reset_ps + pfd_hit_lead_ps` after each `ref_clk` edge and the divider flop samples DN `pfd_reset_ps + pfd_hit_lag_ps` after each `div_clk` edge, so a reference-leading error over `pfd_hit_lead_ps` or a divider-leading one over `pfd_hit_lag_ps` gives a hit, which holds until that flop samples again. With `guard` high, a lone UP or DN that is still set `pfd_guard_ns` after its edge turns the pump off until the next reference edge.

## Monitor, gate and logic

`vlo` and `vhi` are Vctrl under `vmon_lo_v` and over `vmon_hi_v`, with no hysteresis. `gate_closed` follows NOT `out_en` after `out_gate_ns`. The Verilated `pll_logic` is evaluated at every edge of `ref_clk` and `div_clk`, at every change of `gate_closed`, on a reset and on a register access. Its outputs act on the analog side at once. Every flop starts at zero, and a reset pulse is applied at time 0. `write_register` holds `reg_we` for 4 logic cycles and runs 4 more, and `read_register` reads the combinational read-back.

For the phase step, `hold_controls` puts fixed codes in place of the logic's outputs (band, trim, pump and detector live, park open, guard low), with the oscillator already running.

## Command line

Options take SI units (Hz, s, V). Every command prints `name = number` lines and exits non-zero with one `error: ...` line when a file, option or run cannot be used. A run that does not lock is such an error.

| Command | Prints |
|---|---|
| `tsmodel all --params P` | `model_bw_min_mhz`, `model_bw_max_mhz`, `model_peaking_db` and their margins (`model_bw_min_margin_mhz`, `model_bw_max_margin_mhz`, `model_peaking_margin_db`), `model_jitter_ps` and `model_jitter_<source>_ps` (estimates), `model_cold_lock_us`, `model_return_lock_us`, `model_lor_periods`, `model_holdover_pct`, with the band and reference behind each and `model_cpu_s` |
| `tsmodel cold --params P --fref F` | `cold_lock_us`, the final `band`, `trim` and `vctrl_v` |
| `tsmodel step --params P --band B --trim T --vctrl V --fref F --error E --cycles K --out FILE` | writes `cycle error_ps` for K reference cycles to FILE; prints `model_cpu_s` and `model_sim_us` |
| `tsmodel drift --cold P1 --hot P2` | `drift_margin_mv`, both directions (`drift_cold_to_hot_mv`, `drift_hot_to_cold_mv`) and the worst band and target |
| `tsmodel trimtab --params P` | the text of `rtl/trim_table.svh` |

## Figures

**Bandwidth and peaking.** For every band, and every reference from 195 to 205 MHz in 1 MHz steps plus those that put the lock point on 0.35 or 0.80 V, whose lock point lies in 0.35 to 0.80 V, we take the oscillator's gain at the lock point, the mean of the UP and DN current for the trim that the logic holds for that band (TRIMTAB read through the Verilated logic after reset), and the measured filter, and call `closed_loop()` of the linear model. The margins are to the specification's 3 and 6 MHz and 1.5 dB.

**Jitter.** `integrate_noise()` at the lock point of the typical band (the band whose 6 GHz point is nearest the middle of the monitor's window) at 200 MHz, with a pump duty of `pfd_reset_ps` over the reference period. It is an estimate and is printed with a note saying so.

**Cold start.** After a reset with the reference running, CTRL is written with enable and output enable. The lock time runs from the start of that write to the moment after which LOCK is high and every phase error is under 50 ps, confirmed over a further 2 µs. We run it at 195 and at 205 MHz and print the later.

**Reference return and loss of reference.** From that lock the reference stops after a rising edge. `model_lor_periods` is the time from the first missing edge to LOR, in reference periods. After LOR and 1 µs more the reference restarts, and the return time follows the same criterion from the restart.

**Holdover.** Among the bands that lock in range, we take the lock point nearest 0.80 V (the reference chosen in 195 to 205 MHz to put it there, the highest-gain band on a tie), lock it with manual codes, and stop the reference after one edge and, in a second run, after two. In lock every reference edge sits on a divider edge and the watchdog toggles on each divider edge, so the two runs put the last reference edge on both watchdog phases. The figure is the largest frequency departure over 2 µs after LOR, sampled every 1 ns, in % of 30 times the reference. The LOR latency of these runs counts in `model_lor_periods` too.

**Drift.** From the oscillator curves and monitor trip points of two files only, for each band and each target from 5.85 to 6.15 GHz in 5 MHz steps whose lock point at the first temperature lies inside that file's monitor window, we find the band's lock point at the second temperature and its distance to 0.35 or 0.80 V. The least over both directions is `drift_margin_mv`, negative when Vctrl leaves the pump's window.

**Trim table.** For each band, the trim whose mean pump current times the band's gain at its 6 GHz point comes nearest 300 µA × 350 MHz/V. Bands that cannot reach 6 GHz use the end slope of their curve.

## Tests

| Suite | Known answer |
|---|---|
| `params` | each kind of bad entry (missing, repeated, unknown, garbled, wrong count, out of range, not rising) is refused with its name |
| `filter` | a current step into the filter against the ramp and branch offsets worked out by hand, the first picoseconds on C2 alone, park and leak, and the augmented matrix exponential |
| `curve` | the monotone cubic through three points against a hand-computed Hermite value and slope, the straight lines outside, no overshoot |
| `divider` | divider edges at a constant frequency every 15 cycles to 1 fs, and a doubled oscillator |
| `detector` | UP and DN currents and widths for 100 ps of either sign, `lock_hit` on each side of each threshold, the guard |
| `step` | a 40 ps phase step against the continuous-time linear loop, within 5% of the step (3.3% in the run of the commit) |
| `figures` | the trims of the two end bands worked out by hand, the bandwidth sweep's extremes in either band order, and the drift of a curve moved 94 mV, both ways |
| `cold_start` | enable to lock through the logic's search at 195 and 205 MHz on the hand-made file |
| `linear_noise` | the linear loop and the noise estimate |
| `tsmodel_errors` | the command line's refusals, the trim table's form and the step file's form |

The test parameter file, `tests/cases/model/hand_tt.txt`, is typed by hand from the block figures at tt. Its band curves and noise entries are rough estimates, so figures from it say nothing about the design.

## What the model leaves out

The pump current does not depend on Vctrl, and its switching transients are lumped into the static offset. The varactors' ripple on Vctrl and the monitor's hysteresis are not modelled. The model carries no noise in time, so a run's jitter is never random jitter. The oscillator follows Vctrl at once, with no amplitude settling after a band change.
