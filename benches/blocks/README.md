# Bench `blocks`

Bench `blocks` measures every block of `pll_core` at one corner, writes what the loop model needs into `params.txt` in its run folder, and runs `build/model/tsmodel all` on that file. The entries and their meaning are listed in the page Model parameter file. signoff runs it as a command bench with the corner's header and the netlist of every listed cell, which is the drawn tank's extracted netlist and the schematic of every other block, so each figure that involves the oscillator comes from the extracted tank. The model's rows (bandwidth, peaking, jitter, cold start, reference return, loss of reference and holdover) are judged on what `tsmodel` prints.

```
signoff sim signoff/tilesynth.toml blocks --corner tt --out build/blocks/tt   # make blocks-sim
make model-params                                                            # tt, slow and fast, params.txt to model/params/C.txt
make model-crossings                                                         # tt at -40 and 125 C and the four crossings of benches/crossings.toml, to model/params/crossings/
make model-trimtab                                                           # rtl/trim_table.svh from those nine files
```

Every deck runs in the run folder, where `header.spice` and `netlist.spice` are links to the corner's header and netlist, and `levels.spice` holds `vco` and `pll_core` (written by `benches/lib/levels.sh`). Those two are not listed cells, because a listed parent would bring its children's schematics and hide the tank's layout. Our own decks include all three after their title line. The project's block benches are run as copies with the three includes put after their title line in place of their own includes of `spice/`, so the deck itself stays the one that its own bench runs. The decks that feed the model take their bias from the `bias` block, never from an ideal source.

## Decks

| Deck | Entries | How |
|---|---|---|
| `benches/osc.sp` (copy) | `osc_vctrl_v`, `osc_band0_ghz` ... `osc_band15_ghz` | every band at four control voltages, in four runs of four bands (`ngspice -D band_first=N -D band_last=M`), with the `bias` block and `div2_cml` on the tank, the bank code from kit logic cells, the output buffer's input as a capacitor a side fitted to the buffer itself, and the filter's R3 and its part of C3 on Vctrl (the rest is in the tank). The fits at bands 3, 7 and 12 come from the row of `benches/lib/standin.txt` for the corner's process, R, C, VDD and temperature (`-D cfit3`, `cfit7`, `cfit12`, printed as `osc_cfit3_ff` and the others), which `make osc-standin` writes from the deck's fit mode (bench `standin`); conditions with no row fail the bench. The lanes take a band's capacitor on a straight line between them |
| `pump.sp` | `cp_up_ua`, `cp_dn_ua` | operating point of the pump at VDD/2 for each trim, UP then DN, with the `bias` block |
| `filter.sp` | `lpf_r1_ohm`, `lpf_r3_ohm`, `lpf_c1_f`, `lpf_c2_f`, `lpf_c3_f`, `lpf_park_ohm`, `lpf_park_v`, `lpf_leak_na`, `cp_leak_na` | see below |
| `detector.sp` | `pfd_dead_zone_ps`, `cp_offset_ps`, `pfd_error_ps`, `pfd_charge_ps` | see below |
| `benches/pfd.sp` (copy) | `pfd_reset_ps`, `pfd_hit_lead_ps`, `pfd_hit_lag_ps`, `pfd_guard_ns` | its own `reset_ps` and `guard_ns` from its part 1 (`-D part=1`, run `pfd`), `hit_lag_ps` from the divider-leading half of its phase walk (`-D part=2`, run `pfd_lag`) and `hit_lead_ps` from the reference-leading half (`-D part=3`, run `pfd_lead`); bench `pfd` runs the deck whole in one process, the walk in one run |
| `benches/vmon.sp` (copy) | `vmon_lo_v`, `vmon_hi_v` | its trip points `vlo_trip_v`, `vhi_trip_v` on a slow sweep, with the `bias` block |
| `benches/bias.sp` (copy) | `bias_startup_ns` | its `startup_ns` |
| `delays.sp` | `div_delay_ps`, `ref_delay_ps` | see below |
| `outbuf_gate.sp` | `out_gate_ns` | see below |
| `noise.sh` and `noise_*.sp` | the noise entries | the noise estimates, appended by `measure_noise` |
| `bias_op.sp` | none | the `bias` block alone, powered up over 10 ns and run for 1 µs; its node voltages at the end start every deck that holds the block |

The filter's five elements come from the admittance of `lpf` alone, driven at its pump node at VDD/2. Its node ratios at 1 MHz give the two time constants, and the imaginary parts at 1 MHz and 60 MHz give C1 and C3, from which C2, R1 and R3 follow. The pump's output in hiz and the load on Vctrl (the monitor's input and the oscillator's varactors, band 8) are measured apart, each from its own source at VDD/2 at 3 MHz, and added to C2 and C3. We do not fit the whole node at once, because the pump's replica buffer and the monitor's input have a conductance that turns negative above a few MHz, and the fit then puts R3 20% high. The varactor's share is taken at the oscillator's operating point with the tank at rest, so it is an estimate of the average the loop sees while the tank swings. The park divider's Thevenin resistance and voltage come from the pump node forced to VDD/2 ± 0.1 V with the park switch closed (R1 taken off), and both leakages are the DC currents into the filter at VDD/2 with the park switch open and the pump in hiz.

`detector.sp` drives the detector and the pump (trim 8, `bias` block) with the reference and a divider clock that both pass through a copy of `refbuf`, so they reach the detector with the same edge. After one cycle at zero error the divider edges are placed from -100 to +100 ps from the reference edges, in rising order, and the charge into the filter is integrated over each cycle. The script divides each charge by the trim-8 DC current of `pump.sp` on its side (UP for a positive error, DN for a negative one), which gives the detector curve `pfd_error_ps` and `pfd_charge_ps` in equivalent picoseconds, and `cp_offset_ps` is the charge at zero error (`detector_charge0_fc`) over the mean of the two DC currents. `pfd_dead_zone_ps` is the largest error whose charge moves less than half as far as the gain predicts (0 when every step of 3 ps or more moves it). The gain near zero is printed as `detector_gain_up_ua` and `detector_gain_dn_ua`: near lock the detector's pulses are not fully formed at the pump's switches, and the pair moves about 2.7 times (tt) the charge that its DC current predicts, which the model takes from the curve.

`delays.sp` drives the divider chain, wired as in `pll_core` and loaded by the detector, from a 6 GHz tank stand-in through 100 Ω a side, at the swing that bench `osc` prints for the band nearest 6 GHz at VDD/2. The output buffer's input stands on the tank as an estimated load. We tried the oscillator itself first, but with the chain on its tank ngspice found no operating point at tt. The deck starts as described under Start below. The last divider edge is walked back one stage at a time to the rising tank crossing that started it, which gives `div_delay_ps`, and `ref_delay_ps` runs from `ref_in` to `ref_clk`, both at VDD/2. The run also checks that the chain divides by 30.

`outbuf_gate.sp` runs the output buffer alone with the `bias` block, a 6 GHz tank stand-in and the divider clocks as in the buffer bench, drops `en` once the output runs, and gives `out_gate_ns`, the time from `en` falling at VDD/2 until the gate is closed.

## Start

Every deck that holds the `bias` block, a latch or a flip-flop starts from a known state, by one method and with no solver options of its own:

1. `bias_op.sp` runs first, alone, at the corner. It powers the block up rather than taking a plain `op`, because the reference has another DC solution that an `op` can land on (in one mismatch sample at tt, `vbn` 0.383 V where the block powers up to 0.451 V). The script turns the node voltages at its end into `.ic` lines (`bias_ic.spice`) and, for decks whose analyses are `op`, `dc`, `ac` or `noise`, where `.ic` does not act, into node sets (`bias_nodeset.spice`).
2. Every clock is static at t = 0: the tank stand-ins are sines that start at their DC level and the reference and divider sources have their first edge later.
3. The detector is held clear, which also clears its lock samplers, and every other flip-flop or latch is given one of its states by `.ic` on both of its storage nodes. A CML latch has one output at VDD and the other at VDD minus its swing. The states are in `benches/lib`: `div2_state.spice` for the divide-by-2, `chain_state.spice` for the three 2/3 cells, and `outbuf_on.spice` and `outbuf_off.spice` for the output buffer running at full rate or off.
4. Then one `tran` without `uic`. The `.ic` lines hold their nodes during the operating point and release them at t = 0. A deck whose operating point is not found fails, and so does a start line that names a node the circuit does not have, because ngspice only warns about it.

With the tank static the divide-by-2's clock pairs are both half on, and its latch pairs, wider than its data pairs, then hold either state. Without a given state the solver had to pick one, and the delay deck's operating point came and went with small changes to the detector or the divider.

| Deck | Start |
|---|---|
| `delays.sp` | bias `.ic`, `div2_state.spice`, `chain_state.spice`, detector held clear |
| `detector.sp` | bias `.ic`, detector held clear for its first 1.5 ns, filter preset by `.ic` |
| `outbuf_gate.sp` | bias `.ic`, `outbuf_off.spice` (its flip-flops are cleared while `bias_en` is low) |
| `noise_isf.sp` | bias `.ic`, `div2_state.spice`, tank kicked by `.ic` |
| `noise_div.sp` | bias node sets and the CMOS 2/3 cell's state as node sets for its `op`, `dc` and `noise` passes, and as `.ic` for the slope's transient |
| `noise_tank.sp` | bias node sets and the divide-by-2's state as node sets (`noise` passes only) |
| `noise_cp.sp`, `pump.sp` | bias node sets (`op` and `noise` only) |
| `noise_ref.sp` | detector held clear; no `bias` block |
| `filter.sp` | none: two `bias` blocks under other names, `op` and `ac` only |
| project decks (`osc.sp`, `pfd.sp`, `vmon.sp`, `bias.sp`) | their own, as their own benches run them |

## Figures

The bench prints each parameter file entry under its own name (a list entry once for each value, `cp_up_ua_0` ... `cp_up_ua_15`), the band it used for the delays (`blocks_band_6ghz`), the fitted stand-in capacitors (`osc_cfit3_ff`, `osc_cfit7_ff`, `osc_cfit12_ff`), a few figures behind the entries (the detector and pump's charge gain on each side, `detector_gain_up_ua` and `detector_gain_dn_ua`, the pump's output capacitance `cp_out_f`, the load on Vctrl `vctrl_load_f`, and the divider's period in tank cycles `div_period_cycles`), every figure that `tsmodel all` prints, and the CPU seconds of each deck run (`cpu_osc_0_s` ... `cpu_osc_3_s`, `cpu_pfd_s`, `cpu_pfd_lag_s`, `cpu_pfd_lead_s` ...), of the noise decks (`cpu_noise_s`), of all decks together (`cpu_blocks_s`) and of the model (`cpu_model_s`). It also prints `pfd_hit_zero`, the lock samplers' hits at zero error from part 1 of the `pfd` deck, so that the four lock-hit and guard rows are judged on this bench's runs of that deck. It fails on a deck that ngspice does not finish (an oscillator run that stops short is run once more at a 2 ps step and says so, and only such a stop is passed over), a measure that found nothing, a figure that is missing or not a number, a divider that does not divide by 30, a parameter file entry that is not a number, or any error from the model.

`bias_op.sp` runs first, alone, because every deck that holds the `bias` block starts from its point. The other decks run in nine lanes: four bands of the oscillator deck in each of the first four, the pump, filter and detector decks in the fifth, part 1 of the `pfd` deck in the sixth, a half of the `pfd` deck's phase walk in each of the seventh and eighth, and the monitor, bias and noise decks in the ninth. The delay and gate decks follow the oscillator, side by side, on the band its curves give.

## Loop mode

Bench `loop` runs this script as `run.sh loop`. Beside the corner's transistor loop (the two-run bench, `benches/tworun`), it measures what the model's phase step reads (`tsmodel step`, with the logic held; see the page Loop model, section "Monitor, gate and logic"): the preset band's curve from the oscillator deck run on that band alone (`osc_step`) on the same row of stand-in fits, the pump, filter and detector decks, part 1 of the `pfd` deck for the reset width, and the delay deck on the preset band. It writes those entries alone into `params.txt` (its second comment line says so), runs the step, and prints the comparison with the transistor loop, the distance between the model's 6 GHz point in the band and the transistor run's fitted one (`curve_lock_mv`), and the CPU seconds of each deck run. The noise decks, the monitor, bias and gate decks, the phase walk and the other bands' curves serve bench `blocks` alone and do not run here. The transistor loop asks for a higher priority (`renice -n -5`, which is allowed where the run is privileged and otherwise left at the usual one).

## CPU time at tt

Single-thread CPU seconds of each deck at the typical corner, schematic, from the first tt run recorded in Loop runs, section Bench `blocks` (`signoff sim` on commit 4505f17, on a shared machine, 12.2 minutes of wall time).

| Deck | CPU s |
|---|---|
| `osc.sp` | 505 |
| `pfd.sp` | 252 |
| noise decks | 159 |
| `outbuf_gate.sp` (12 ns of `pll_core`) | 128 |
| `delays.sp` | 48 |
| `detector.sp` | 44 |
| `pump.sp` | 21 |
| `vmon.sp` | 13 |
| `filter.sp` | 5 |
| `bias.sp` | 2.5 |
| `bias_op.sp` | 0.5 |
| all | 1178 |

The bench should stay under 12 CPU minutes a corner and does not yet. The two copies of block benches and the noise decks make up 916 seconds of it.
