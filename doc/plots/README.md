# Plots

Every picture here is generated from a run, never drawn by hand. `make plots` makes each run under `build/plots/` one after another and then redraws the pictures with gnuplot, which it requires (Debian's `gnuplot-nox`) and does not install. `make plots-draw` redraws them from the runs already there, and refuses a picture of 100 kB or more. The runs take about an hour of wall time on a shared machine, most of it bench `loop`, so the target stays outside CI.

| Picture | Generator | Run | Source |
|---|---|---|---|
| `lock.png` | `lock.sh` | `signoff sim signoff/tilesynth.toml loop --corner tt` | the settling run (schematic blocks, with the oscillator and divider fitted on the extracted tank) and the model's phase step |
| `phase_noise.png` | `phase_noise.sh` | `tsmodel spectrum --params model/params/tt.txt` | the model, estimate |
| `tuning.png` | `bands.sh`, `tuning.sh` | `signoff sim signoff/tilesynth.toml osc --corner tt`, then its deck again with every band at four points | the extracted tank |
| `tank_layout.png` | `layout/tank.py` (`make layout-png`) | | the drawn tank cell, from `build/layout/tank.gds` |

Each picture names its command, corner and tree at the bottom. The tree is what `git describe --always --dirty` gave when the run started. Run alone, bench `osc` prints each band at Vctrl 0.35 and 0.80 V only, so `bands.sh` runs the same deck again in two lanes with `band_first` and `band_last` set, as bench `blocks` does, and `tuning.sh` checks that both end points match the bench's own run before it draws.
