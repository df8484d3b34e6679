# Plots

Every picture here is generated, never drawn by hand. `make plots` runs the benches named below and redraws them with gnuplot, and draws the tank from its layout script.

| Picture | Generator | Source |
|---|---|---|
| `tuning.png` | `tuning.sh` | bench `osc` at tt on the extracted tank: each band's frequency at Vctrl 0.35 and 0.80 V |
| `tank_layout.png` | `layout/tank.py` (`make layout-png`) | the drawn tank cell, from `build/layout/tank.gds` |
