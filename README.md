# tilesynth

tilesynth is a 6 GHz integer-N charge-pump PLL for the sampling clock of a high-speed ADC tile, on IHP SG13G2 at 1.2 V. It multiplies a 195 to 205 MHz reference by 30 and drives the converter's sampling buffer with a CML clock at 5.85 to 6.15 GHz or at half that rate. The IP is shipped as hand-written ngspice subcircuits on the kit's devices, one block a file under `spice/`, with its benches under `benches/` and the C++ measurements that turn waveforms into figures under `measure/`.

The oscillator is a differential common-gate Colpitts. Its MOS varactors and its 4-bit cap_cmim bank sit across the coil instead of across Ce, so the capacitive divider Cc/Ce stays near one (0.96 to 1.01 with the device capacitances counted) and the tank Q does not move with tuning.

```
 REF ─► refbuf ─┬─► pfd ─► cp ─► lpf ─► Vctrl ─► vco (Colpitts, bank, varactors) ─┬─► outbuf ─► CLK_P/N
                │    ▲     ▲ ▲     ▲              ▲ band[3:0]                       │     ▲ out_en, out_half
                │    │     │ hiz   park           │                                 ▼
                │    │     trim[3:0]        vmon ─┘ vlo, vhi        div2_cml ─► div23_cml ─► div23_cml ─► cml2cmos ─► div23_cmos
                │    └──────────────────────────── div_clk (200 MHz) ◄──────────────────────────────────────────────┘
                └─► ref_clk, div_clk, lock_hit, vlo, vhi ─► start-up and calibration logic (not built yet)
```

`bias` feeds every block: a constant-gm current for the oscillator's tail and an rppd-referred current for the pump and the CML tails, so that the pump current times the filter resistor moves only with the supply. The block ports are listed in `doc/blocks.md`.

## Results

Every figure below is from the schematic netlists, simulated by ngspice 45 with the kit's models. None comes from an extracted layout yet, and none from the loop model, which is not built yet.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| `range_low` (lowest band at Vctrl 0.35 V) | ≤ 5.85 GHz | 5.461 | 5.297 | 5.619 | `osc` |
| `range_high` (highest band at Vctrl 0.80 V) | ≥ 6.15 GHz | 6.436 | 6.297 | 6.552 | `osc` |
| `band_overlap` | ≥ 25 MHz | 63.4 | 53.7 | 76.5 | `osc` |

Corners: tt is typical process at 1.2 V and 27 C; slow is the slow process at 1.14 V and 125 C with high R and C; fast is the fast process at 1.26 V and -40 C with low R and C.

## Sign-off

The project needs the `signoff` tool, which judges every figure against the specification's limits (`signoff/tilesynth.limits.toml`, an exact copy of the locked file) and the project's own rows (`signoff/tilesynth.toml`). Only a last line of `SIGNOFF PASS` is signed off. While parts of the specification are still being built, the run ends in `SIGNOFF OPEN`: every row that fails is then listed, with its reason, in `signoff/pending`, which the test command prints.

## Commands

| Command | What it does |
|---|---|
| `make loop` | the main job: the closed loop at the typical corner, printing its lock figures |
| `make test` | builds the measurements, runs their tests, runs `signoff run signoff/tilesynth.toml` whole and prints `signoff/pending` |

CI runs `.ci/run`, which installs what the build needs and calls `make test`.
