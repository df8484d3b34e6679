# Plots

Every picture here is generated, never drawn by hand. `make plots` runs the benches named below and redraws them with gnuplot.

| Picture | Generator | Source |
|---|---|---|
| `tuning.png` | `tuning.sh` | bench `osc` at tt, schematic: each band's frequency at Vctrl 0.35 and 0.80 V |
