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

The start-up and calibration logic (`rtl/`, SystemVerilog, described in `doc/logic.md`) runs on ref/2. It enables the bias, parks Vctrl, searches the band by successive approximation on a 128-cycle count of divider edges, takes the pump trim from a per-band table, steps the band once if Vctrl settles outside the monitor's window, and declares lock on three clean windows of divider edges. A watchdog on the divider output flags a lost reference within four reference periods and tri-states the pump. The loop model (`model/`, C++, described in `doc/model.md`) runs that same logic through Verilator against the blocks' measured figures, so that cold start, reference loss, bandwidth, peaking and jitter can be judged at every corner.

## Results

Every figure below is from the schematic netlists, simulated by ngspice 45 with the kit's models in the sign-off run of `make test` on a clean clone. None comes from an extracted layout yet, and none from the loop model, which is not built yet. The corners are tt (typical process, 1.2 V, 27 C), slow (slow process, 1.14 V, 125 C, high R and C) and fast (fast process, 1.26 V, -40 C, low R and C).

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| `range_low`, lowest band at Vctrl 0.35 V | ≤ 5.85 GHz | 5.454 | 5.290 | 5.612 | `osc` |
| `range_high`, highest band at Vctrl 0.80 V | ≥ 6.15 GHz | 6.423 | 6.285 | 6.540 | `osc` |
| `band_overlap` | ≥ 25 MHz | 63.4 | 53.8 | 76.4 | `osc` |
| `lock_typical`, `lock_corners`: reference-to-divider offset over the last ten cycles | ≤ 30 ps | 13.9 | 30.4 (unmet) | 3.6 | `loop`, settling run |
| `divide_count` | 0 | 0 | 0 | 0 | `loop`, ten cycles on transistors |
| `correction_sign` | 1 | 1 | 1 | 1 | `loop`, ten cycles on transistors |
| `power` in lock, output buffer on | ≤ 36 mW | 25.6 | | | `loop`, ten cycles on transistors |
| `runt_free`, shortest output pulse | ≥ 40% | 44.8 | 42.6 | 45.9 | `buffer` |
| `runt_free_mismatch`, ten samples at tt | ≥ 40% | 8.3 (unmet) | | | `buffer` |

The whole loop on transistors needs about 8.6 CPU seconds a simulated nanosecond, so settling it from a 100 ps phase error at every corner passes 30 CPU minutes. Bench `loop` therefore runs the two runs that the specification allows in its place: a settling run with a behavioural oscillator and divide-by-30 fitted to transistor runs at the same corner and every other block on transistors, which gives the lock error, and ten reference cycles with every block on transistors, started in lock, which give the count, the sign of the first correction and the power. The whole deck is kept as bench `loop_whole`; at tt it settled to 22.7 ps in 30 cycles in one run and read 43 ps, still falling, in another. `doc/runs.md` holds each loop run with its CPU time, `doc/failures.md` the design failures met on the way, `doc/design_review.rst` the review of the plan and `doc/datasheet.md` the block figures. The rows of the loop model (bandwidth, peaking, jitter, cold start, reference return, loss of reference and holdover), the reference spur, the logic and its flow are not built yet, and every row that is not met stands in `signoff/pending` with its reason.

![Oscillator bands](doc/plots/tuning.png)

## Sign-off

The project needs the `signoff` tool, which judges every figure against the specification's limits (`signoff/tilesynth.limits.toml`, an exact copy of the locked file) and the project's own rows (`signoff/tilesynth.toml`). Only a last line of `SIGNOFF PASS` is signed off. While parts of the specification are still being built the run ends in `SIGNOFF OPEN`, and every row that fails is then listed, with its reason, in `signoff/pending`, which the test command prints.

## Commands

| Command | What it does |
|---|---|
| `make model-tt` | the main job: the loop model at tt from `model/params/tt.txt` (written by bench `blocks` at tt), a cold start with the logic to lock, then bandwidth, peaking and the jitter estimate, in about a second |
| `make loop` | bench `loop` at the typical corner on transistors: the block decks, the two runs of the loop and the model's phase step against them (about 30 minutes) |
| `make loop-whole` | the whole loop on transistors at the typical corner, 30 reference cycles (about 26 to 30 CPU minutes) |
| `make blocks-sim` | bench `blocks` at tt: every block measured, the model's parameter file written and the model run |
| `make logic-lint`, `make logic-bench` | Verilator lint and Yosys read of the logic; the logic bench around the model with the Icarus reset test |
| `make test` | builds the measurements and the model, runs their tests, runs `signoff run signoff/tilesynth.toml` whole and prints `signoff/pending` |

CI runs `.ci/run`, which installs what the build needs and calls `make test`. On 8 cores the whole run takes about 40 minutes, most of it the loop's settling run at each corner. Block benches can be run alone while designing, for example `signoff sim signoff/tilesynth.toml osc --corner tt`. `make plots` redraws the pictures under `doc/plots/` and needs gnuplot (Debian's `gnuplot-nox`).
