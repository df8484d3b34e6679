# tsmeasure

The benches print their figures through `tsmeasure`, which reads an ngspice `wrdata` file and prints `name = number` lines on stdout. The file must be written with `set wr_singlescale` and `set wr_vecnames`, so that it has one header line starting with `time` and one time column. Columns are named exactly as ngspice wrote them, for example `v(xcore.div_clk)` or `i(vvdd)`.

Build it with `make measure` and test it with `make measure-test`. The library `tilesynth_measure` holds the reader and the measurements, and `tsmeasure` is a thin command line over it.

## Commands

| Command | Options | Prints |
|---|---|---|
| `freq` | `--file F --signal COL [--signaln COL] [--from T] [--to T] [--level V]` | `freq_ghz`, `cycles` |
| `lock` | `--file F --ref COL --div COL [--osc COL [--oscn COL] --ratio N] --up COL --dn COL --supply COL --vdd V --cycles N --release T --expect up\|dn` | `lock_error_ps`, `count_error` (with `--osc` only), `correction_sign`, `power_mw` |
| `pulses` | `--file F --outp COL --outn COL --half COL --period T --vdd V [--from T] [--to T]` | `min_pulse_pct`, `pulses` |
| `offsets` | `--file F --ref COL --div COL --vdd V --release T --cycles N --out FILE` | `step_ps`, `cycles`; writes the response to FILE |
| `compare` | `--model FILE --reference FILE --step PS` | `model_error_pct`, `compared_cycles`, `worst_cycle` |
| `spur` | `--file F --signal COL --fref HZ --gain HZ_PER_V --from T --periods N [--harmonics H]` | `ref_spur_dbc`, `ripple_uv`, `harmonicK_dbc` and `harmonicK_uv` for K = 2 to H (default 3), `drift_mv_us`, `periods` |

Times are in seconds and voltages in volts, written as plain numbers (`166.667e-12`, not `166.667p`).

## Figures

Crossings are found by linear interpolation between samples. Logic signals are judged at vdd/2 and differential pairs at zero.

| Figure | Definition |
|---|---|
| `freq_ghz` | rising crossings of COL − COLn (or of COL through `--level`, default 0) in the window, whole cycles between the first and the last divided by the time between them |
| `lock_error_ps` | for each of the last `cycles` reference rising edges, the distance to the nearest divider rising edge, and the largest of these |
| `count_error` | over the last `cycles` divider periods, the largest departure from `ratio` of the number of oscillator rising crossings in a period |
| `correction_sign` | 1 when the wider pump pulse (time above vdd/2) after the first reference or divider edge following `release` is the one named by `--expect`, else -1 |
| `power_mw` | vdd times the mean of minus the supply current over the last `cycles` reference periods |
| `step_ps` and the response file | for each of the first `cycles` reference rising edges after `release`, the signed time from the reference edge to the nearest divider rising edge (positive when the divider is late), one line `cycle offset_ps` a cycle; `step_ps` is the first |
| `model_error_pct` | over the cycles that both response files hold, the largest absolute difference between them, as a share of `step` |
| `min_pulse_pct` | the shortest time between consecutive zero crossings of outp − outn, as a share of the selected period |
| `ripple_uv`, `harmonicK_uv` | amplitude of the component of COL at fref (or K fref) over `periods` whole periods from `from`, fitted by least squares together with a straight line and the other harmonics up to H |
| `ref_spur_dbc`, `harmonicK_dbc` | the narrow-band FM sideband of that component through the oscillator's gain, 20 log10(gain A / (2 K fref)) |
| `drift_mv_us` | slope of the fitted line |

For `pulses`, the selected period is `--period` while `half` is under vdd/2 at the start of a pulse and twice that above. A pulse during which `half` changes is held to the shorter period.

For `spur`, the signal is resampled by linear interpolation at 2048 points a period before the fit. The line takes a loop's slow drift, which would otherwise leak into the fref component, and the harmonics are fitted together because a line and a tone at K fref are not orthogonal over whole periods. A harmonic above H is not fitted and can leak a little into the others through the line, which is why H defaults to 3.

For `lock`, an oscillator given without `--oscn` is judged at vdd/2. The pump pulses are measured over half a reference period from the first edge after release, so both pulses of that comparison are seen. Oscillator edges are counted in the half-open interval from one divider edge to the next.

## Errors

On any doubt the tool prints one `error: ...` line on stderr, nothing on stdout, and exits 1. This covers a missing or unreadable file, a missing column, a line that does not parse, a time that does not increase, too few edges for the requested cycles, a window outside the data, a supply that delivers no power and equal or absent pump pulses. For `spur` it also covers a time step in the window longer than 1/(8 H fref), and a component at fref no larger than 1e-9 of the signal, which is below the nine digits that `wrdata` prints. A divider edge that lags the last judged reference edge could be cut off by the end of the run, so `lock` also refuses a file that ends within half a reference period of that edge.
