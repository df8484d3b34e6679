# tilesynth

tilesynth is a 6 GHz integer-N charge-pump PLL for the sampling clock of a high-speed ADC tile, on IHP SG13G2 at 1.2 V. It multiplies a 195 to 205 MHz reference by 30 and drives the converter's sampling buffer with a CML clock at 5.85 to 6.15 GHz or at half that rate. The IP is shipped as hand-written ngspice subcircuits on the kit's devices, one block a file under `spice/`, with its benches under `benches/` and the C++ measurements that turn waveforms into figures under `measure/`.

The oscillator is a differential common-gate Colpitts. Its MOS varactors and its 4-bit cap_cmim bank sit across the coil instead of across Ce, so the capacitive divider Cc/Ce stays near one (0.96 to 1.01 with the device capacitances counted, from an AC probe at 6 GHz) and the tank Q does not move with tuning.

```
 REF ─► refbuf ─┬─► pfd ─► cp ─► lpf ─► Vctrl ─► vco (Colpitts, bank, varactors) ─┬─► outbuf ─► CLK_P/N
                │    ▲     ▲ ▲     ▲              ▲ band[3:0]                       │     ▲ out_en, out_half
                │    │     │ hiz   park           │                                 ▼
                │    │     trim[3:0]        vmon ─┘ vlo, vhi        div2_cml ─► div23_cml ─► div23_cml ─► cml2cmos ─► div23_cmos
                │    └──────────────────────────── div_clk (200 MHz) ◄──────────────────────────────────────────────┘
                └─► ref_clk, div_clk, lock_hit, vlo, vhi, gate_closed ─► start-up and calibration logic (rtl/)
```

`bias` feeds every block from a Banba reference on the kit's pnpMPA diodes, whose branch current is a flat voltage over rppd. The pump current times the filter's R1 therefore holds over supply, temperature and the resistor corner, and the oscillator's tails no longer follow the constant-gm current. The ports of every block are listed in `doc/blocks.md`, and the analog top `spice/pll_core.spice` only instantiates the blocks.

The start-up and calibration logic (`rtl/`, SystemVerilog, described in `doc/logic.md`) runs on ref/2, and on the reference itself while the reset is held. It enables the bias, parks Vctrl, searches the band by successive approximation on a 128-cycle count of divider edges, takes the pump trim from a per-band table, steps the band once if Vctrl settles outside the monitor's window, and declares lock on three clean windows of divider edges. A watchdog on the divider output flags a lost reference within four reference periods of the first missing rising edge and tri-states the pump. The loop model (`model/`, C++, described in `doc/model.md`) runs that same logic through Verilator against the blocks' measured figures, so that cold start, reference loss, bandwidth, peaking and jitter can be judged at every corner.

## Results

Every figure below comes from ngspice 45 with the kit's models. The tank is drawn (`layout/tank.py`), and every bench that holds the oscillator simulates its extracted netlist; the other blocks are schematic netlists. Rows marked *model* are the event-driven loop model on the parameter file that bench `blocks` measured at that corner, and the jitter is an estimate from device noise and simulated sensitivities. Every figure of the table comes from one run of `.ci/run` on a clean clone of 0828c61, with the project's shared folder beside it and an empty HOME (8 cores, 120 minutes, 887 CPU minutes; Loop runs, "Sign-off run of 0828c61"). That run ended in `SIGNOFF FAIL` for all three configurations on two causes mended since and not yet run whole again (below): signoff voided the oscillator deck's run at fast, whose log still printed every figure (the table gives those, unjudged), and the divider deck of `signoff/rc_crossings.toml` at fast transistors with high R and C ran out of time (the table gives that row's figure from the run of 1e07c8c). The corners are tt (typical process, 1.2 V, 27 C), slow (slow process, 1.14 V, 125 C, high R and C) and fast (fast process, 1.26 V, -40 C, low R and C).

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| `range_low`, lowest band at Vctrl 0.35 V | ≤ 5.85 GHz | 5.633 | 5.443, ringing of band 15, which does not start (below) | 5.824 | `osc`, extracted tank |
| `range_high`, highest band at Vctrl 0.80 V | ≥ 6.15 GHz | 6.330 | 6.196 | 6.475 | `osc`, extracted tank |
| `band_overlap` (also `signoff/tank.toml`) | ≥ 25 MHz | 58.8 | 62.6 | 61.5 | `osc`, extracted tank |
| `device_gate_voltage`, largest gate-source or gate-drain voltage in the oscillator (project row) | ≤ 1.65 V | 1.37 | 1.20 | 1.55 | `osc`, extracted tank |
| `device_drain_voltage`, largest drain-source voltage in the oscillator (project row) | ≤ 1.5 V | 1.03 | 0.93 | 1.13 | `osc`, extracted tank |
| `bandwidth_low`, `bandwidth_high`, at every lock point the band search can leave, detector gain at the loop's lock point | 3 to 6 MHz | 3.006 to 4.199 | 3.673 to 4.858 | 3.604 to 5.797 | `blocks`, model |
| `peaking` | ≤ 1.5 dB | 1.30 | 1.03 | 1.36 | `blocks`, model |
| `jitter`, 10 kHz to 100 MHz (estimate) | ≤ 1.5 ps | 0.34 | | | `blocks`, model |
| `jitter_stretch` (estimate, stretch) | ≤ 1.2 ps | 0.34 | | | `blocks`, model |
| `jitter_corners`, the same at slow and fast (estimate, project row) | ≤ 1.5 ps | | 0.32 | 0.27 | `blocks`, model |
| `cold_start`, later of 195 and 205 MHz | ≤ 12 µs | 8.16 | 9.09 | 9.56 | `blocks`, model |
| `reference_return` | ≤ 12 µs | 8.14 | 9.08 | 9.54 | `blocks`, model |
| `lor_detect`, from the first missing rising edge | ≤ 4 periods | 3.03 | 3.04 | 3.02 | `blocks`, model |
| `holdover`, 2 µs after the flag | ≤ 2% | 0.07 | 0.11 | 0.07 | `blocks`, model |
| `runt_free`, shortest output pulse, tank at the least and greatest swing of the bands that can lock | ≥ 40% | 47.7 | 44.4 | 49.0 | `buffer` |
| `runt_free_mismatch`, ten samples at tt | ≥ 40% | 46.8 to 48.2 | | | `buffer` |
| `output_swing`, least differential swing at both rates | ≥ 400 mVpp | 774 | 513 | 1,062 | `buffer` |
| `lock_typical`, `lock_corners`: reference-to-divider offset over the last ten of 100 cycles | ≤ 30 ps | 13.5 | 10.5 | 12.0 | `loop`, settling run |
| `divide_count`, `correction_sign` | 0, 1 | 0, 1 | 0, 1 | 0, 1 | `loop`, ten cycles on transistors |
| `power` in lock, output buffer on | ≤ 36 mW | 28.8 | | | `loop`, ten cycles on transistors |
| `model_agreement`, model's phase step against the settling run | ≤ 20% | 9.8 | 11.1 | 17.6 | `loop`, model against transistors |
| `curve_agreement`, the model's 6 GHz point against the core's in the loop's preset band (project row) | ≤ 10 mV | 7.3 | 4.0 | 0.7 | `loop`, model's curve against the oscillator fit on transistors |
| `temperature_drift`, Vctrl's least distance to the pump's window after the die heats or cools (project row) | ≥ 0 mV | 41.5 | 32.6 | 5.8 | `drift`, model on the extracted tank's curves |
| `spur`, reference spur | ≤ -42 dBc | -82.9 | -82.8 | -83.2 | `spur`, transistors closed through the measured gain |
| `spur_mismatch`, ten samples at tt | ≤ -42 dBc | -84.6 to -81.3 | | | `spur` |
| `logic_bench`, `logic_reset` | 0, 0 | 0, 0 | | | `logic` |
| `flow_routed`, `flow_setup`, `flow_hold`: violations, worst slack at slow and fast with a 5% derate | 0, ≥ 0 ns, ≥ 0 ns | 0, 0.402, 0.061 | | | `flow` |
| `lock_hit_lead`, `lock_hit_lag` at slow process, -40 C, 1.14 and 1.26 V (project rows) | 50 to 300 ps | | 150 to 210, 120 to 140 | | `pfd` |
| the same at fast process, 125 C, 1.14 and 1.26 V (project rows) | 50 to 300 ps | | | 80 to 100, 69.9 to 79.9 | `pfd` |
| `divider_range`, at 0.2 V a side (0.15 V at slow), and at slow process -40 C and fast process 125 C, both supplies (project rows) | ≤ 0.5 cycles | 0.006 | 0.010; cold 0.008 | 0.007; hot 0.047 | `divider` |
| `divider_range`, `runt_free`, `output_swing` at slow transistors with low R and C, and fast transistors with high R and C (`signoff/rc_crossings.toml`) | as above | | 0.026, 48.2%, 516 mVpp | 0.008, 44.9%, 1,043 mVpp | `divider`, `buffer` |

At slow the lowest bands do not start: band 15, and bands 11 to 14 at the low Vctrl points. Bench `osc` reads each frequency over 12 cycles from 2.5 ns and does not check that the swing holds, so its `range_low` figure there (5.443 GHz) is the ringing of band 15 after the bench's kick, not an oscillation. At slow the points that do not start lie below 5.85 GHz and the band search never uses them; 5.85 to 6.15 GHz is covered there by the bands that do start.

The oscillator's tails take `vbg` through a 330 kΩ, 9.5 pF low-pass (`spice/tailbias.spice`, corner 30 to 42 kHz), which `park` bypasses from reset through the band search, so the bias block's noise no longer dominates. The jitter estimate at tt fell from 1.13 to 0.27 ps with that filter. With the present pump it is 0.34 ps, of which the pump gives 0.28 ps, the bias block 0.15 ps, the oscillator's own devices 0.10 ps and the filter's resistors 0.08 ps; at slow and fast it is 0.32 and 0.27 ps (model, estimate; `tsmodel all` on the committed parameter files, from bench `blocks` on 0828c61; the pump's noise is measured at trim 10, above the table's trims, so its share reads high; the plot below is of an earlier tree). The model takes the detector's measured charge for each phase error from a curve at trim 8 (page Loop model). Near lock the detector's pulses are not fully formed at the pump's switches, so the curve's small-signal gain is 2.3 to 3.4 times the pump's DC current over the corners (2.29 at tt). The model takes that gain where the loop locks, where the curve's charge cancels the pump's static offset (4 to 7 ps early at the corners), and not about zero error, where the loop never sits. The pump has 4 fixed units and a trim of half units (75 to 217 µA at tt), and its table (trims 1 to 7) holds the bandwidth rows at the corners and at slow process, -40 C, 1.14 V; in bands 7 to 11 tt and fast cannot both have 5% to spare, so `bandwidth_low` has 0.2% of margin at tt (Design failures, "Bandwidth at the loop's lock point"). A detector whose pulses reach the rails was built and withdrawn: its gain near zero error still rose to 1.5 to 7 times the DC current, since the reset adds a few fC when both clocks arrive together, and no pump size held the bandwidth rows with it (Design failures, "Detector and pump at 200 to 500 µA"). A second build found the detector's own part of that excess (a slow node behind its NAND3, the second flip-flop's load, and its reset racing the pulse end) and mended it, so that its pulse-width difference follows the error within 2%, but the pump's dump node still carries charge from one cycle into the next at the top of the window, and bench `blocks` at fast missed the bandwidth rows with it, so it was taken out too (Design failures, "The detector's slope near zero: a second build, also withdrawn"; commit 1cf58ab). The project's row on the detector's linearity therefore stands in `signoff/pending` as not built. The model ran the phase step about 90,000 times faster than ngspice ran the settling run (CPU seconds per simulated microsecond, `doc/runs.md`).

The whole loop on transistors needs about 8.6 CPU seconds a simulated nanosecond, so settling it from a 100 ps phase error at every corner passes 30 CPU minutes. Bench `loop` therefore runs the two runs that the specification allows in its place: a settling run with a behavioural oscillator and divide-by-30 fitted to transistor runs at the same corner and every other block on transistors, which gives the lock error, and ten reference cycles with every block on transistors, started in lock, which give the count, the sign of the first correction and the power. Beside them it measures what the model's phase step reads (the loop's band, the pump, the detector, the filter and the delays) and compares the model's phase step with the settling run's (`model_error_pct`), and it prints the model's and ngspice's CPU seconds per simulated microsecond on that step. `doc/runs.md` holds each run with its CPU time, `doc/failures.md` the design failures met on the way, `doc/design_review.rst` the review of the plan and `doc/datasheet.md` the block figures. The tank is the one cell drawn so far: 54.40 by 189.00 µm, clean in the kit's DRC deck and matched in LVS, and its extracted netlist, with Magic's fingers merged, is what every oscillator bench simulates.

Bench `spur` measures the oscillator's gain at the corner on the extracted tank, then closes the detector, pump and filter on transistors through a behavioural oscillator with that gain and reads the reference frequency's part of Vctrl as the FM sideband 20·log10(Kvco·A/(2·fref)). Bench `flow` takes the logic through the kit's stock OpenROAD flow (`flow/`) and times the routed block at the slow and fast corners with a 5% derate, one corner a session. Every block's bench has also run at the four crossings of the specification's ranges that the sign-off corners do not reach (`make crossings`, corners in `benches/crossings.toml`): slow process at -40 C, fast process at 125 C and 1.14 V, and slow or fast transistors with the other end's R and C. Three blocks were mended for them. The lock samplers are clocked through a copy of the gates that end the detector's pulse, so their threshold follows the pulse path (70 to 210 ps at every corner and crossing, where the delay cells gave 10 and 0 ps at slow process and -40 C). The divide-by-2's latch pairs are wider than its data pairs, so it toggles at 0.2 V a side everywhere. The output buffer, driven at the least and greatest swing that bench `osc` gives the bands that can lock at each corner, has longer loads and a ring latch held low at full rate by a select pair instead of its kill device. Each mended case is a project row that CI judges: the lock-hit and `divider_range` rows at slow process and -40 C and at fast process and 125 C, at both supply ends, in `signoff/tilesynth.toml`, and at the two crossings of transistors against R and C, which `at` cannot reach, in `signoff/rc_crossings.toml`. The logic bounds every wait on the divider domain, so a divider that stops while locked ends in `cal_fail` and FAULT bit 0 within 22 logic cycles (`doc/logic.md`, "Stopped divider"). Every deck that holds latches, flip-flops or the bias block starts one way: clocks static at t = 0, latches held clear or given a state by `.ic`, and the bias block's own operating point as `.ic`, with no ladder of solver settings (Loop runs, "One start for every deck"). Bench `blocks` now runs at all four crossings and the model locks from a cold start at each (`make model-crossings`, Loop runs, "Model crossings on one start"), and the loop's bandwidth holds at slow process and -40 C (3.11 to 4.18 MHz) and at typical process at -40 and 125 C (3.06 to 4.18 and 3.89 to 5.05 MHz), but misses at the other three: 5.00 to 8.83 MHz with 1.67 dB at fast process and 125 C, 2.19 to 3.73 MHz with 1.80 dB on slow transistors with low R and C and 6.19 to 7.82 MHz with 2.57 dB on fast transistors with high R and C (model, Loop runs, "Oscillator curves on the buffer's own load"). Those cases, and one mismatch sample of the buffer at slow process and -40 C that still gives a runt, stand under `crossings` in `signoff/pending`.

![Oscillator bands](doc/plots/tuning.png)

![Phase noise by source](doc/plots/phase_noise.png)

## Sign-off

The project needs the `signoff` tool, which judges every figure against the specification's limits (`signoff/tilesynth.limits.toml` and, for the drawn tank, `signoff/tank.limits.toml`, exact copies of the locked files) and the project's own rows (`signoff/tilesynth.toml`, `signoff/tank.toml`). Each `signoff run` ends in its verdict line, and only `SIGNOFF PASS` is signed off. The drawn tank's run (`signoff/tank.toml`: DRC, LVS, the extracted netlist, its band-overlap row and the MSB fault) passes. The synthesiser's run (every row of the specification, the project's rows and the three circuit and logic faults) ended in `SIGNOFF PASS` on the clean-clone runs of b3a64c2 and 764684d. On 1e07c8c it missed `model_agreement` at slow (23.0% against 20): the model's oscillator curves stood on a fixed 67 fF stand-in for the output buffer, which at slow outweighs the buffer itself by 22 MHz, and the loop decks drove the bank code through 100 Ω. The oscillator deck's stand-in for the output buffer is fitted to the buffer itself once for each corner and temperature by `make osc-standin` and kept in `benches/lib/standin.txt`, which benches `osc`, `blocks`, `loop` and `drift` read; every oscillator deck drives the bank code from logic cells; the project row `curve_agreement` holds the model's 6 GHz point within 10 mV of the core's. In the run of 0828c61 `model_agreement` gave 9.8, 11.1 and 17.6% and `curve_agreement` 7.3, 4.0 and 0.7 mV at tt, slow and fast, every row of bench `loop` and bench `blocks` was met and the three faults were caught; the five rows of bench `osc` at fast gave no value there, because every bench then fitted the stand-in again and that fit's run on the buffer stopped once at 3 ps, which signoff voids. With the fits read from the table, the clean-clone run of aa8aa1e ended in `SIGNOFF PASS` for all three configurations: every row of the specification and the project's rows at every corner (bench `osc` at fast 5.824 and 6.475 GHz, 61.5 MHz; `model_agreement` 9.8, 11.1 and 17.6%), and the four faults caught (Loop runs, "Sign-off run of aa8aa1e"). The crossings of transistors against R and C have their own configuration, `signoff/rc_crossings.toml` (bench `divider` and bench `buffer` at those two corners), which passed before; in the run of 0828c61 its divider deck at fast transistors with high R and C ran out of its 30 minutes under the run's load, and it now has 60. `signoff/pending`, which the test command prints after the verdicts, lists the listed-miss faults, the cases where a block misses a row at a crossing of the ranges that the sign-off corners do not reach, and the detector linearity and trim range that are not built yet.

## Commands

| Command | What it does |
|---|---|
| `make model-tt` | the main job: the loop model at tt from `model/params/tt.txt` (written by bench `blocks` at tt), a cold start with the logic to lock, then bandwidth, peaking and the jitter estimate, in about 2.4 CPU seconds |
| `make loop` | bench `loop` at the typical corner on transistors: the block decks of the phase step, the two runs of the loop and the model's phase step against them (about 25 minutes) |
| `make loop-whole` | the whole loop on transistors at the typical corner, 30 reference cycles (about 26 to 30 CPU minutes) |
| `make blocks-sim` | bench `blocks` at tt: every block measured, the model's parameter file written and the model run |
| `make logic-lint`, `make logic-bench` | Verilator lint and Yosys read of the logic; the logic bench around the model with the Icarus reset test |
| `make flow` | the logic through the kit's stock OpenROAD flow (`flow/run.sh`): route violations, setup and hold slack at slow and fast with the 5% derate, and the logic's power (about 9 CPU minutes) |
| `make spur`, `make spur-all` | bench `spur` at tt, or at every corner with ten mismatch samples at tt |
| `make model-crossings` | bench `blocks` at typical process at -40 and 125 C and at the four crossings side by side, then the model's cold start at every reference from 195 to 205 MHz on each run's parameter file (about 4,400 CPU seconds, 14 minutes of wall time on 8 cores, outside CI) |
| `make buffer-crossings`, `make divider-crossings` | benches `buffer` and `divider` at the crossings, outside CI |
| `make -j3 crossings` | every block's bench at the four crossing corners of `benches/crossings.toml`, with a summary of each run's rows (about 3 CPU hours, outside CI) |
| `make plots` | the runs behind the datasheet's plots (bench `loop` and bench `osc` at tt, the model's spectrum, the tank's picture) and the plots under `doc/plots/` (needs Debian's `gnuplot-nox`, outside CI) |
| `make osc-standin` | the oscillator deck's stand-in load fitted to the output buffer at each sign-off corner (at its own temperature and at -40 and 125 C) and at the crossing corners, written to `benches/lib/standin.txt` (about 10 minutes on 8 cores, outside CI) |
| `make layout` | draws the tank (`build/layout/tank.gds`), extracts it with Magic and writes the netlist the benches simulate (`build/layout/tank_extracted.spice`) |
| `make test` | builds the measurements, the model and the layout, runs their tests, runs `signoff run` on `signoff/tank.toml`, `signoff/rc_crossings.toml` and `signoff/tilesynth.toml` side by side and prints `signoff/pending` |

CI runs `.ci/run`, which installs what the build needs (Debian's cmake, g++, make, libeigen3-dev and doctest-dev; ngspice, Verilator, Icarus, Yosys, OpenROAD with its flow, KLayout, Magic and Netgen from the machine image) and calls `make test`. The whole run of aa8aa1e took 119 minutes on this machine's 8 cores and used 896 CPU minutes (user plus system), against 350 to 498 in the runs of 1e07c8c, 89d6ab8 and 0ccd956 with the same circuits: the stand-in fits, which added runs on the output buffer to every oscillator bench in the run of 0828c61 (887 CPU minutes), are out of the run, but the machine ran its decks about twice as slow per CPU second as in those runs. That is five times the 180 CPU minutes allowed, and at CI's 120 minutes of wall time; the largest parts are bench `buffer` (thirteen runs, 177 CPU minutes), bench `loop` (195), bench `blocks` (95, and run again at the three corners under the planted pump fault, not timed apart) and bench `drift` (73). The bench CPU times are in Loop runs. Block benches can be run alone while designing, for example `signoff sim signoff/tilesynth.toml osc --corner tt`.
