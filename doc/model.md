# Loop model

The loop model is an event-driven C++ simulation of the whole PLL at one corner. It advances from edge to edge (reference, divider, detector timers, logic clock), solves the loop filter exactly between edges, and runs the real start-up logic, `rtl/pll_logic.sv`, Verilated into the same library. Everything it knows about the circuits comes from one parameter file that bench `blocks` measures at the corner (see the model parameter file page), so a figure of the model is only as good as that file. Every figure from it says that it is from the model.

We use it for what the transistors cannot reach in CI time: cold start with the band search, reference loss and return, holdover, the bandwidth and peaking of every band, the jitter estimate, and the phase-step response that bench `loop` holds against the transistor settling run.

## Building and running

| Command | What it does |
|---|---|
| `make model` | configures and builds `build/model` (library `tilesynth_model`, `tsmodel`, tests) |
| `make model-test` | runs the tests under ctest |
| `make model-tt` | `tsmodel cold` at 200 MHz and `tsmodel all` from `model/params/tt.txt`, in about 2.4 CPU seconds |

The library needs Eigen (Debian's `libeigen3-dev`), the tests need doctest (`doctest-dev`), and the build runs Verilator's CMake `verilate()` on every `rtl/*.sv` with `rtl/` on the include path. Another CMake project uses the model with `add_subdirectory(<path>/model model)` and links `tilesynth_model`; the tests and `tsmodel` are then left out.

## Filter

The filter has three nodes: C1 behind R1, the pump node on C2, and Vctrl on C3 behind R3. With the pump current I constant between two events,

    C1 dV1/dt = (Vp - V1)/R1 + park (Vpark - V1)/Rpark + (1 - park) Ileak
    C2 dVp/dt = I - (Vp - V1)/R1 - (Vp - Vc)/R3
    C3 dVc/dt = (Vp - Vc)/R3

which is dx/dt = A x + b. A is an RC network's matrix, so its eigenvalues are real and not positive, and we diagonalise it once for each state of `park`. Between events each mode evolves as z(t) = e^(λt) z0 + β (e^(λt) - 1)/λ, with β t for the zero mode of the unparked network. This is the exact solution, not a time step; a test holds it against the exponential of the augmented matrix [A b; 0 0] from Eigen's MatrixFunctions.

## Oscillator and divider

Each band's frequency against Vctrl is a monotone cubic through the `osc_vctrl_v` points and a straight line with the end slope outside them. The slopes are those of PCHIP: the weighted harmonic mean of the two chords at an inner point, and the three-point formula at the ends, kept to at least a tenth of the end chord so that the lines outside still rise. The oscillator runs from `bias_startup_ns` after `en` rises until `en` falls, and `scale_oscillator` multiplies every band for test cases.

The curves are bench `blocks`' runs of the oscillator deck (schematic blocks, extracted tank), with the bank code from kit logic cells and a capacitor a side for the output buffer, fitted to the buffer itself for the corner's conditions (`make osc-standin`, `benches/lib/standin.txt`). Bench `loop` holds the stepped band's 6 GHz point within 10 mV of the one that its transistor oscillator fit gives (project row `curve_agreement`: 7.29, 4.02 and 0.71 mV at tt, slow and fast in the sign-off run of aa8aa1e), and the phase step within 20% of the transistors' (`model_agreement`: 9.78, 11.12 and 17.65% in that run).

The divider counts oscillator cycles. The phase over a stretch between events is the integral of f(band, Vctrl(t)), taken by five-point Gauss-Legendre on pieces no longer than 1 ns or two time constants of the fastest filter mode. When the count reaches 15 or 30 cycles we find the crossing by Newton's method on that integral, bracketed by bisection, to 1e-9 of a cycle. `div_clk` then falls or rises `div_delay_ps` later, plus the fixed-seed uniform jitter of `jitter_divider` when it is set.

## Detector and pump

The reference reaches `ref_clk` `ref_delay_ps` after the input edge. A rising `ref_clk` sets UP and a rising `div_clk` sets DN. Once both are set they reset together `pfd_reset_ps` later, and that pair gives the phase error (divider edge minus reference edge). `pfd_clr` holds both low.

| Detector state | Current into the filter |
|---|---|
| `hiz` high | `cp_leak_na` |
| guard has forced the pump off | 0 |
| UP alone, after the dead zone | UP current of the trim |
| DN alone, after the dead zone | minus the DN current of the trim |
| both set | the rest of the cycle's charge, spread over `pfd_reset_ps` |
| neither | 0 |

The leading side starts to deliver current only `pfd_dead_zone_ps` after its edge. Once both are set, the error e of the pair is known, and the model gives the cycle exactly the charge that the detector deck measured for it:

    Q(e) = I_lead × C(e) + I_mean × cp_offset_ps

where C is the detector curve (`pfd_error_ps`, `pfd_charge_ps`), linear between its points and of slope one past its ends, I_lead is the trim's UP current for e ≥ 0 and its DN current otherwise, and I_mean is the mean of the two. What the lone pulse has not already delivered flows while both are set. An ideal detector has C(e) = e, and then the overlap carries only the offset.

The curve is there because our pulses are not ideal. Near lock both pulses last about the reset width (164 ps at tt, 220 ps at slow), while the detector's outputs take 110 to 160 ps to rise, so neither pulse is fully formed at the pump's switches. In the detector deck at tt, run once with its internal nodes saved (schematic), each ps of error moved the pulse-width difference at the detector's pins by 1.43 ps and the net charge by 1.7 to 2.0 times what the pump's DC current gives. The small-signal gain that the model takes from the curve (`model_detector_gain`, below) is 2.29 at tt, 2.55 at slow and 3.38 at fast in bench `blocks` (2.14 at slow process, -40 C, 1.14 V). The detector deck (`benches/blocks/detector.sp`) places the divider edge -100 to +100 ps from the reference edge, in rising order, runs the pump at trim 8 into the filter with its output held near VDD/2, and integrates the current into the filter over each cycle. The bench's script divides each charge, less the charge at zero error, by the DC current of the leading side at trim 8 from the pump deck, and the charge at zero error by the mean of the two for `cp_offset_ps`. We take the curve's shape to hold at every trim.

`lock_hit` comes from two sampling flops. The reference flop samples UP `pfd_reset_ps + pfd_hit_lead_ps` after each `ref_clk` edge and the divider flop samples DN `pfd_reset_ps + pfd_hit_lag_ps` after each `div_clk` edge, so a reference-leading error over `pfd_hit_lead_ps` or a divider-leading one over `pfd_hit_lag_ps` gives a hit, which holds until that flop samples again. With `guard` high, a lone UP or DN that is still set `pfd_guard_ns` after its edge turns the pump off until the next reference edge.

## Monitor, gate and logic

`vlo` and `vhi` are Vctrl under `vmon_lo_v` and over `vmon_hi_v`, with no hysteresis. `gate_closed` follows NOT `out_en` after `out_gate_ns`, and is high at once while `en` is low, as the buffer's static kill holds it. For the logic bench, `stop_divider` stops `div_clk` where it stands and freezes `gate_closed` except for the kill, because the buffer resolves `out_en` on divider clocks; the oscillator runs on. The Verilated `pll_logic` is evaluated at every edge of `ref_clk` and `div_clk`, at every change of `gate_closed`, on a reset and on a register access. Its outputs act on the analog side at once. Every flop starts at zero, and a reset pulse is applied at time 0. `write_register` holds `reg_we` for 4 logic cycles and runs 4 more, and `read_register` reads the combinational read-back.

For the phase step, `hold_controls` puts fixed codes in place of the logic's outputs (band, trim, pump and detector live, park open, guard low), with the oscillator already running.

A step reads only what it uses (`step_entries`): the stepped band's curve, the pump, the detector's reset, dead zone and curve, the dividers' delays and the filter. The lock sampler's thresholds, the guard delay, the monitor's trip points, the bias start-up, the output gate's delay, the noise entries and the other bands' curves may be left out, as the loop mode of bench `blocks` leaves them out. With them left out the lock samplers and the guard stay idle; a run that the logic drives, a guard held high, or a band with no curve then stops with the name of the missing entry. With every entry present the step is the same, to rounding (a test holds it within 1e-18 s over 30 cycles).

## Command line

Options take SI units (Hz, s, V). Every command prints only `name = number` lines on standard output (`all` and `spectrum` add a note on standard error that the jitter figures are estimates) and exits non-zero with one `error: ...` line when a file, option or run cannot be used. A run that does not lock is such an error.

| Command | Prints |
|---|---|
| `tsmodel all --params P` | `model_bw_min_mhz`, `model_bw_max_mhz`, `model_peaking_db` and their margins (`model_bw_min_margin_mhz`, `model_bw_max_margin_mhz`, `model_peaking_margin_db`), the same over the calibrated cold starts and over the pump's whole window, `model_jitter_ps` and `model_jitter_<source>_ps` (estimates), `model_cold_lock_us`, `model_return_lock_us`, `model_lor_periods`, `model_holdover_pct`, with the band and reference behind each, `model_detector_gain` and `model_cpu_s` |
| `tsmodel cold --params P --fref F` | `cold_lock_us`, the final `band`, `trim` and `vctrl_v` |
| `tsmodel step --params P --band B --trim T --vctrl V --fref F --error E --cycles K --out FILE` | writes `cycle error_ps` for K reference cycles to FILE; prints `model_cpu_s` and `model_sim_us` |
| `tsmodel drift --cold P1 --hot P2` | `drift_margin_mv`, both directions (`drift_cold_to_hot_mv`, `drift_hot_to_cold_mv`) and the worst band and target |
| `tsmodel trimtab --params P --slow P2 --fast P3 --crossings P4,P5,...` | the text of `rtl/trim_table.svh`, from the typical, slow and fast files and the crossings' files |
| `tsmodel spectrum --params P --out FILE` | writes the closed-loop phase noise L(f) in dBc/Hz, the sum and each source, at 50 points a decade from 10 kHz to 100 MHz, at the jitter estimate's lock point; prints the jitter figures of `all` and `spectrum_jitter_ps`, the file's own integral (estimates) |

## Figures

**Bandwidth and peaking.** The rows are taken at every lock point where the band search and its window check can leave the loop. For every reference from 195 to 205 MHz in 10 kHz steps (1 mV of Vctrl), `search_bands()` follows the successive approximation on the trial counts at the park voltage, 256 times the band's frequency there over the target, with every count free to read one high or one low (a true count c reads floor(c) - 1 to floor(c) + 1), so a count near 256 takes both branches. An end band that fails its second count (band 0 under 253, band 15 over 259) is left out, as calibration fails there. `search_lock_points()` then takes each end band's lock point and, where it lies above the monitor's upper tap or below its lower one, the lock point of the band one step towards the window's centre, as the window check does once; a point outside 0.35 to 0.80 V, where the loop would not lock, is left out. At each point we take the oscillator's gain, the mean of the UP and DN current for the trim that the logic holds for that band (TRIMTAB read through the Verilated logic after reset) times the detector's small-signal gain, and the measured filter, and call `closed_loop()` of the linear model. The small-signal gain is taken where the loop locks. The static offset adds its charge to every pulse pair, so the loop settles where the curve's charge plus `cp_offset_ps` is zero (`DetectorCurve::lock_error()`), 4 to 7 ps early at the corners, where the curve's slope differs from its slope about zero error by up to 9%. The gain is the chord of the curve between its innermost points at least 1 ps either side of that lock point (`model_detector_gain`); a point within 1 ps of it is passed over. The same gain sets the trim table and the noise estimate. `tsmodel all` prints the least and greatest bandwidth, the greatest peaking, their margins to the specification's 3 and 6 MHz and 1.5 dB, the number of points, and the band and reference of each extreme. The cold starts through the logic at 41 references from 195 to 205 MHz are taken into the rows as well and printed apart (`model_bw_calibrated_*`), with the number that ended off the search's points at their reference (`model_bw_calibrated_outside`, where the window check read Vctrl before it settled, as under the planted pump fault at slow); the pump's whole window, every band at every lock point in 0.35 to 0.80 V, is printed for comparison (`model_bw_window_*`).

**Jitter.** `integrate_noise()` at the lock point of the typical band (the band whose 6 GHz point is nearest the middle of the monitor's window) at 200 MHz, with a pump duty of `pfd_reset_ps` over the reference period. It is an estimate, and `tsmodel all` says so on standard error.

**Cold start.** After a reset with the reference running, CTRL is written with enable and output enable. The lock time runs from the start of that write to the moment after which LOCK is high and every phase error is under 50 ps, confirmed over a further 2 µs. We run it at 195 and at 205 MHz and print the later.

**Reference return and loss of reference.** From that lock the reference stops after a rising edge. `model_lor_periods` is the time from the first missing rising edge (one period after the last rising edge) to LOR, in reference periods. The reference stops high; what that means for the first missing falling edge is in Start-up and calibration logic, "Loss of reference". After LOR and 1 µs more the reference restarts, and the return time follows the same criterion from the restart.

**Holdover.** Among the bands that lock in range, we take the lock point nearest 0.80 V (the reference chosen in 195 to 205 MHz to put it there, the highest-gain band on a tie), lock it with manual codes, and stop the reference after one edge and, in a second run, after two. In lock every reference edge sits on a divider edge and the watchdog toggles on each divider edge, so the two runs put the last reference edge on both watchdog phases. The figure is the largest frequency departure over 2 µs after LOR, sampled every 1 ns, in % of 30 times the reference. The LOR latency of these runs counts in `model_lor_periods` too.

**Drift.** From the oscillator curves and monitor trip points of two files only, for each band and each target from 5.85 to 6.15 GHz in 5 MHz steps whose lock point at the first temperature lies inside that file's monitor window, we find the band's lock point at the second temperature and its distance to 0.35 or 0.80 V. The least over both directions is `drift_margin_mv`, negative when Vctrl leaves the pump's window.

**Trim table.** `make model-trimtab` runs `tsmodel trimtab` on the parameter files of bench `blocks` at the three sign-off corners and at the six crossings of `make model-crossings` (typical process at -40 and 125 C, slow process at -40 C, fast process at 125 C and 1.14 V, slow transistors with low R and C, fast transistors with high R and C), all committed under `model/params/`. For each band and file, the lock range is the lowest to the highest Vctrl of the band's search lock points over 195 to 205 MHz, taken in steps of at most 5 mV. A trim is admissible for a band when, at the three corners, every such point keeps its bandwidth within 5% inside 3 to 6 MHz (at most ln(4.24 MHz / 3 MHz) - ln(1.05) from 4.24 MHz in log, the nearer of the two limits) and its peaking 0.1 dB under 1.5 dB. The band takes its trim from trims 1 to 14 where one of them is admissible, so that mismatch has a step either way, and from 0 to 15 otherwise. Of the admissible trims it keeps those that hold the most crossings with the same margin, and of these the one whose worst point over the corners and crossings together lies nearest 4.24 MHz in log; with none admissible, the one whose worst point at the corners does. Counting the crossings held comes first because the nearest point over all lets a crossing that no trim holds pull a band off the trim that holds another crossing. A band that no file's search reaches is trimmed for the middle of the typical file's monitor window. No one table holds every crossing inside 3 to 6 MHz (the model's bandwidth at three crossings is among the open items), and in bands 7 to 11 no trim holds tt and fast together with 5% to spare, so those bands take the trim nearest 4.24 MHz at the corners.

## Tests

| Suite | Known answer |
|---|---|
| `params` | each kind of bad entry (missing, repeated, unknown, garbled, wrong count, out of range, not rising) is refused with its name, the detector curve's two entries included |
| `filter` | a current step into the filter against the ramp and branch offsets worked out by hand, the first picoseconds on C2 alone, park and leak, and the augmented matrix exponential |
| `curve` | the monotone cubic through three points against a hand-computed Hermite value and slope, the straight lines outside, no overshoot; the detector curve between, past and through zero; its lock point where the charge cancels the offset and the chord about it, with a point within 1 ps passed over, past the curve's end and across a level stretch |
| `divider` | divider edges at a constant frequency every 15 cycles to 1 fs, and a doubled oscillator |
| `detector` | UP and DN currents and widths for 100 ps of either sign, the charge that makes up the dead zone and the offset, a curve of twice the error inside and past its points, the curve's gain in the linear loop's current, `lock_hit` on each side of each threshold, the guard |
| `step` | a 40 ps phase step against the continuous-time linear loop, within 5% of the step (3.3% in the run of the commit); a 3 ps step about the lock point of a curve whose slope there (1.5) is not its slope about zero (2) against a linear loop that keeps the reference's sampling, at the curve's gain there: within 0.6% of the step rms (0.48% in the run of the commit), and 5% more or less gain fits at least 1.5 times worse (1.04% and 1.21%); a file of the step's entries alone gives the same step, and stops a run driven by the logic, a guard held high and a band with no curve |
| `figures` | a trial count within one of 256 taking both branches and the search's lock points against exact counts; every cold start through the logic at 21 references on one of those points; each band's trim against every other trim under the rule above, with crossings of a third more and of half the oscillator gain, and a band where counting the crossings held keeps one that the nearest trim over all would give up; the search's bandwidth holding the calibrated sweep's; the bandwidth sweep's extremes in either band order; and the drift of a curve moved 94 mV, both ways |
| `cold_start` | enable to lock through the logic's search at 195 and 205 MHz on the hand-made file |
| `linear_noise` | the linear loop and the noise estimate, and each source's output density integrated again on a finer grid against the jitter it reports |
| `tsmodel_spectrum` | the spectrum file's form, its sum column against the sources, and its integral within 0.5% of `model_jitter_ps` from `all` |
| `tsmodel_errors` | the command line's refusals, the trim table's form and the step file's form; a step on a file with one band's curve and no noise entries, equal to the step on the whole file, and refused in a band with no curve |

The test parameter file, `tests/cases/model/hand_tt.txt`, is typed by hand from the block figures at tt. Its band curves and noise entries are rough estimates, and its detector curve is ideal (charge equal to error), so figures from it say nothing about the design.

## What the model leaves out

The pump current does not depend on Vctrl, and its switching transients reach the filter only as the charge that the detector curve and the static offset give each cycle, measured at one trim with the output at VDD/2. The varactors' ripple on Vctrl and the monitor's hysteresis are not modelled. The model carries no noise in time, so a run's jitter is never random jitter. The oscillator follows Vctrl at once, with no amplitude settling after a band change.

## Noise

The jitter figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so we take device noise from `.noise` at chosen operating points and the oscillator's sensitivity from small charge kicks in one transient, and combine them in the linear loop. `benches/blocks/noise.sh` runs five decks in the bench's run folder and appends the twelve noise entries of the parameter file; `integrate_noise()` then does the loop part.

### Conventions

Every density is single-sided: the variance of a phase is the integral of its density from 0 to infinity, and the usual L(f) is half of it. Phases are in radians at the block's own output. The output jitter is

    sigma = sqrt( integral from 10 kHz to 100 MHz of S_out(f) df ) / (2 pi f0)

with S_out the density of the output phase and f0 the output frequency (6 GHz). The integral is Simpson's rule in log f, 500 intervals a decade.

### Linear loop

The open-loop gain is G(s) = (Icp / 2π) Z(s) (2π Kvco / s) / N, with Z the full third-order transimpedance from the pump to Vctrl (R1 and C1 in series and C2 on the pump node, R3 to Vctrl, C3 on Vctrl):

    Z(s) = (1 + s R1 C1) / ( s [ (C1 + C2 + C3) + s (C1 C2 R1 + C1 C3 R1 + C1 C3 R3 + C2 C3 R3) + s^2 C1 C2 C3 R1 R3 ] )

and H = N G / (1 + G) is the output phase over the reference phase. `closed_loop()` scans |H/N| from 100 Hz to 100 GHz at 400 points a decade, bisects the first fall below 1/√2 and refines the largest value by golden section. Peaking is that largest value in dB, and never below zero. The detector is taken as continuous, which holds while the bandwidth is small against the 200 MHz reference.

For the plan's nominal loop (300 µA, 350 MHz/V, 6 kΩ, 72 pF, 2.4 pF, 5 kΩ, 0.5 pF, N = 30) this gives a crossover of 3.07 MHz with 62.6° of margin, a bandwidth of 4.95 MHz and 0.87 dB of peaking. The architecture document (Loop) quotes 2.9 MHz and about 4.3 MHz for the same values. A separate evaluation of the expanded form above gives our figures, and the tests hold them to it.

### Transfer of each source

| Source | Entries | Shaped by |
|---|---|---|
| `ref` | `noise_ref_*` | \|H\|² (a detector input phase) |
| `div` | `noise_div_*` | \|H\|², the divider's output phase enters the detector like the reference's |
| `cp` | `noise_cp_*` times the pump duty | (2π/Icp)² \|H\|², since a current i stands for a detector phase 2π i / Icp, with Icp the pump's mean current times the detector's gain |
| `lpf` | 4kTR of R1 and R3, from `lpf_r1_ohm`, `lpf_r3_ohm` and `temp_c` | each resistor's series voltage to Vctrl with the pump open, then (Kvco/f)² \|1 − H/N\|² |
| `vco` | `noise_vco_*` | \|1 − H/N\|² |
| `bias` | `noise_bias_cp_*` times the duty, `noise_bias_vco_*` | as the pump and as the oscillator |

The pump's sources reach the filter only while they are switched on, so the model multiplies both parts of the pump densities by the duty, `pfd_reset_ps` over the reference period (about 0.036). R1's noise enters the pump node as e1/(R1 + 1/sC1) and reaches Vctrl through Z. R3's sees the pump node's impedance (R1-C1 with C2) behind it and C3 in front. The total is the root sum of squares of the six sources.

### Pump (`noise_cp.sp`)

The pump runs with the `bias` block, UP and DN both on through 250 Ω, trim 10 (about 170 µA at tt, above the trims 1 to 8 that the trim table holds, so the pump's noise reads high against the loop's own trims), and its output held at VDD/2 by a source whose current is sensed by a CCVS of 1 Ω. The noise of that current is the output current noise with both sources on. A second pass holds `vbn` with 1 µF, which removes what arrives from the bias block and leaves the pump's own noise. The held pass gives `noise_cp_*`, and the difference of the two passes gives `noise_bias_cp_*`. Both are fitted as white + flicker/f over 10 kHz to 10 MHz by least squares on the relative error.

### Reference and divider edges (`noise_ref.sp`, `noise_div.sp`)

The reference path is the 50 Ω source, `refbuf` and the detector's input buffer, loaded by the whole detector. Four ever finer DC sweeps find the input level that puts the detector's clock node at VDD/2, and `.noise` there gives the input-referred noise and the chain's small-signal gain A(f). An edge's jitter is

    sigma_t = sqrt( S_in,white × B ) / slope_in,    B = integral of |A(f)/A(0)|² df

with slope_in the input slope of a real 100 ps edge at the threshold, from a transient. One edge a reference period is a sampled white phase, so S = 2 (2π fref sigma_t)² / fref. The flicker part of the input noise moves the threshold slowly and passes unchanged: S = (2π fref)² K_in / slope_in² / f. The divider takes the same steps on its CML-to-CMOS converter, driven by a stand-in for the second CML 2/3 cell (0.5 to 1.2 V a side through 1.6 kΩ, 60 ps edges, 750 MHz) and loaded by the CMOS 2/3 cell. The detector's flip-flops and output stage, the CML dividers and the CMOS 2/3 cell are not in these estimates. The small-signal bandwidth at the threshold (27 and 51 MHz) is narrower than that of a switching edge, so the white parts are likely low. Even 100 fs of edge jitter would add under 30 fs at the output, against 1.5 ps.

### Oscillator (`noise_isf.sp`, `noise_tank.sp`)

The kick deck runs the oscillator with the `bias` block, Vctrl through R3 and C3, and the divide-by-2 and output buffer on the tank, as the oscillator bench does. It picks the band by successive approximation from the MSB (or takes the band whose measured curve in the parameter file comes nearest 6 GHz at Vctrl = 0.575 V × VDD/1.2). In that band it then measures two things:

1. Pushing. Two 3.2 ns runs with 1 µA taken from and put into `vbg` give the frequency against the tails' total current, K = df/dI.
2. Kicks. One transient at 200 steps a cycle with 20 differential kicks (2 ps triangles into `outp` and out of `outn`), alternately 2 fC and 4 fC (under 6 mrad of phase each), 8.05 cycles apart, so that each lands 1/20 of a cycle later in the oscillation than the one before. For each kick we fit four rising crossings of `outp − outn` before it and four from 3.5 cycles after it, each group with its own period, and take the shift between the two lines. Δφ over the charge is the differential impulse sensitivity γ_d(x) in rad/C, and x is the kick's phase after the last rising crossing.

A least-squares fit of harmonics 0 to 3 to the 20 points gives the complex coefficients γ_n. A kick whose residual passes three times the rms residual is dropped once and the fit repeated, and `noise_isf_kicks_used` says how many remain. The least-squares scale of the 4 fC kicks against the fit, over that of the 2 fC kicks, is printed as `noise_isf_linearity`. It is 1 when the phase shift per unit charge does not depend on the charge.

The tank deck holds both tank nodes at VDD, within a few mV of their operating point, through 0 V sources, so every noise current that reaches a tank node flows in its source: i_p, i_n and the sum. Vctrl comes straight from a source there, so R3's noise is counted once, in `lpf`. A pass with the tails' gate held by 1 µF (inside `vco`, behind the tail filter) gives the oscillator's own noise, and the difference from the free pass is the bias block's and the tail filter resistor's, both seen through the filter. A noise pair splits into a differential part i_d = (i_p − i_n)/2, which γ_d weighs, and the sum, which moves the frequency through the pushing. With S_d = (2(S_p + S_n) − S_sum)/4 and every current density fitted as W + K/f,

    f2 = [ |γ_0|² W_d + (2π K_push)² W_sum + 2 Σ_{n=1..3} |γ_n|² (S_p(n f0) + S_n(n f0))/4 ] / (4π²)
    f3 = [ |γ_0|² K_d + (2π K_push)² K_sum ] / (4π²)

which is the impulse-sensitivity formula S_φ(f) = Σ_n |γ_n|² S_i(n f0 ± f) / (2π f)² with the common mode taken as quasi-static pushing. At the harmonics the two sides are taken as uncorrelated. The bias block's current reaches both tails alike, so it has no differential part: f2 = K_push² W_bias and f3 = K_push² K_bias. Behind the tail filter that part falls as 1/f² above the filter's corner (36 kHz at tt), which W + K/f cannot follow, so W_bias and K_bias bound it from above from 300 kHz up, a decade under the loop's bandwidth: K through the first point at or above 300 kHz and W for any later point still above K/f. The bound reads high above that point and low below it. Put through the loop at tt it gives 0.145 ps, where the measured spectrum itself, interpolated between its points, gives 0.101 ps (Loop runs, "Oscillator tail filter"). The device noise is taken at the DC operating point, not weighted over the cycle.

### Figures

By hand, `measure_noise` the way bench `blocks` calls it, on the schematic netlists of commit 79f8998 with the header and netlist that `signoff sim` writes for a command bench at each corner (run folders `build/noise/q2-tt`, `q2-slow` and `q2-fast`). All figures are estimates.

| Figure | tt | slow | fast |
|---|---|---|---|
| CPU s: `noise_isf.sp` | 116.9 | 102.2 | 133.2 |
| CPU s: `noise_tank.sp`, `noise_cp.sp`, `noise_ref.sp`, `noise_div.sp` | 3.1, 2.4, 9.1, 12.2 | 2.8, 1.8, 7.4, 12.4 | 3.5, 2.3, 13.4, 12.4 |
| CPU s: whole `measure_noise` | 143.7 | 126.6 | 164.8 |
| band, frequency in the kick run | 6, 6.010 GHz | 3, 6.015 GHz | 9, 6.014 GHz |
| tank swing, oscillator supply current | 1.23 V, 9.27 mA | 1.08 V, 7.91 mA | 1.25 V, 10.65 mA |
| pushing | 13.5 GHz/A | 10.4 GHz/A | 18.3 GHz/A |
| impulse sensitivity rms, kicks used, linearity | 0.92e-3 rad/fC, 20, 1.08 | 0.94e-3 rad/fC, 19, 1.01 | 1.06e-3 rad/fC, 20, 1.02 |
| edge jitter, reference and divider | 4.1 fs, 5.5 fs | 5.3 fs, 7.1 fs | 3.4 fs, 4.7 fs |
| `noise_ref_white_rad2_hz`, `noise_ref_flicker_rad2` | 2.7e-19, 2.0e-11 | 4.5e-19, 3.1e-11 | 1.8e-19, 1.4e-11 |
| `noise_div_white_rad2_hz`, `noise_div_flicker_rad2` | 4.9e-19, 1.0e-11 | 7.9e-19, 2.0e-11 | 3.5e-19, 6.0e-12 |
| `noise_cp_white_a2_hz`, `noise_cp_flicker_a2` | 1.53e-21, 2.38e-15 | 1.50e-21, 1.82e-15 | 1.52e-21, 2.83e-15 |
| `noise_bias_cp_white_a2_hz`, `noise_bias_cp_flicker_a2` | 1.1e-25, 0 | 1.3e-24, 1.1e-19 | 4.4e-25, 5.8e-20 |
| `noise_vco_f2_rad2hz`, `noise_vco_f3_rad2hz2` | 12.6, 6.9e5 | 13.7, 3.3e5 | 15.7, 1.5e6 |
| `noise_bias_vco_f2_rad2hz`, `noise_bias_vco_f3_rad2hz2` | 1060, 5.3e8 | 628, 2.9e8 | 1950, 1.1e9 |

At tt the oscillator's own noise is L = -112 dBc/Hz at 1 MHz and the bias block's part -93 dBc/Hz. The impulse sensitivity is nearly a sine of 1.30e-3 rad/fC amplitude with a mean of 4e-5 rad/fC. The bias block's part of the pump noise is at the simulator's resolution, which the fit's error of nearly 1 shows. Two earlier runs at tt with 1 fC and 2 fC kicks, whose kicks landed at other phases, gave `noise_vco_f2_rad2hz` 12.6 and 11.7, a spread of about 7%. Each figure above is one run.

Every entry of the three corners lies inside the parameter file's ranges. The flicker entries of the pump (up to 2.8e-15 A²) and the oscillator's f3 entries (up to 1.1e9 rad²Hz²) needed the wider ranges that the file now has. `tsmodel all` on the hand-made typical file with its noise entries replaced by the tt column above gives `model_jitter_ps` 0.86 (bias 0.74, pump 0.42), in 0.35 CPU s (model, estimate, other blocks from the hand-made file).

Put through `integrate_noise()` with the nominal loop (300 µA, 343 MHz/V, band 6 at 6 GHz in a run of the oscillator bench at tt before it moved onto the bias block, the plan's filter, duty 0.036, 27 C for the resistors; 4.85 MHz, 0.88 dB), by a small driver outside the model's command line, these give (model, estimate):

| ps rms, 10 kHz to 100 MHz | tt | slow | fast |
|---|---|---|---|
| bias | 0.81 | 0.62 | 1.11 |
| pump | 0.50 | 0.46 | 0.53 |
| filter resistors | 0.09 | 0.09 | 0.09 |
| oscillator | 0.08 | 0.08 | 0.09 |
| reference | 0.009 | 0.012 | 0.008 |
| divider | 0.007 | 0.009 | 0.005 |
| total | 0.96 | 0.78 | 1.24 |

The bias block's noise on `vbg` reaches the tails 56 times over and pushes the oscillator, and it is most of the total. A low-pass on `vbg` ahead of the tails removes most of it, and the tails now sit behind one (Block interfaces, "Oscillator tail filter"). The pump's part is mostly the flicker of its mirrors.
