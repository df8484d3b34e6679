# Output buffer bench

Bench `buffer` drives `outbuf` with the `bias` block, a 6 GHz tank stand-in and stand-ins of the divider clocks, and writes its register bits as the logic would. `benches/buffer.sp` holds the stimulus and the measures. `run.sh` is the sign-off command: it picks the tank's swings for the corner, finds the bias block's operating point, runs the deck in three processes at once and prints the bench's figures.

## Tank swing

The stand-in is driven as `vdd - amp*sin` on one side and `vdd + amp*sin` on the other, so it swings 2·amp peak-to-peak a side. The deck takes the swing as bench `osc` prints it, peak-to-peak a side (`tank_low_vpp`, `tank_high_vpp`), and halves it for the amplitude. `run.sh` holds a table of the least and greatest swing over the bands that can lock at each corner, that is the bands whose curve over the pump's window (0.35 to 0.80 V) reaches some frequency of 5.85 to 6.15 GHz. The figures are the `swingN_v` of bench `osc` at that corner on the extracted tank (read at 0.35 V), from the runs recorded in Loop runs, section "Output buffer at the oscillator's swings":

| Corner | Bands that can lock | Least (Vpp a side) | Greatest (Vpp a side) |
|---|---|---|---|
| `tt` | 2 to 12 | 0.749 (band 12) | 1.253 (band 2) |
| `slow` | 0 to 7 | 0.691 (band 7) | 0.964 (band 0) |
| `fast` | 6 to 15 | 0.892 (band 15) | 1.407 (band 6) |
| `slow_cold` | 0 to 7 | 0.839 (band 7) | 1.066 (band 0) |
| `fast_hot_low` | 6 to 15 | 0.702 (band 15) | 1.183 (band 6) |
| `slow_low_rc` | 6 to 15 | 0.708 (band 15) | 1.178 (band 6) |
| `fast_high_rc` | 0 to 7 | 0.914 (band 7) | 1.208 (band 0) |

The table is keyed on the corner's name, process, supply and temperature as signoff passes them (`SIGNOFF_CORNER`, `SIGNOFF_PROCESS`, `SIGNOFF_VDD`, `SIGNOFF_TEMP`). A condition that is not in it, for example a corner run with `--at temp=125`, fails the bench. When the tank or the oscillator's bias changes, the table must be taken again from bench `osc` at each corner.

## Stimulus

The deck has two runs. The power-up run raises the bias enable while the tank grows to the least swing over 20 ns, and lasts 80 ns, so that the bias block has started, the clock devices' DC level has settled and the kill has been released within it (at about 30 ns at fast and 58 ns at slow). The buffer's off state is a static level with outp 0.4 to 0.8 V under outn and a ripple at the tank's rate, so a pulse shows as the differential output rising towards or over zero. The run gives the largest differential output (`powerup_max_mv`), its lowest level (`powerup_low_mv`), when the kill was released (`powerup_release_ns`) and how far the clock level moved over the last 10 ns (`powerup_settle_mv`). The script stops if the clock level moved 10 mV or more there, because the run would then have ended before the buffer was up. The main run starts with the bias up and writes twelve blocks of 10 10/12 ns, six with the tank at the least swing and six at the greatest. Each block writes `en` high together with a change of `half`, and `en` low 2.4 ns later. The blocks meet the 5 ns divider cycle 10/12 ns later each time, and the high blocks 5/12 ns later again, so the twelve blocks take twelve phases. Even blocks select half rate and odd ones full rate. At the end the reset block writes `en` and `half` high and the bias enable falls 10 ns later with the gate open.

## Start

Each run starts from a known state, with no solver options of its own. At the operating point every clock is at rest (the tank's amplitude is zero and grows over the first 0.5 ns, and the divider stand-ins hold their first level), the kit flip-flops are cleared by `bias_en` and `run`, and each CML latch of the buffer is held off (q low, qb high) by `.ic` lines in the deck. The bias block's own operating point comes from `bias_op.sp`, the bias block alone with the deck's lines in front of it, run first in `start/`. `run.sh` turns its node voltages into `.ic` lines (`bias_start.spice`) for the two main parts. Without `uic` these hold the nodes during the operating point and release them at t = 0. ngspice reaches the point through its own gmin stepping at every corner, with no option set by the deck, and a part whose point is not found fails the bench. The power-up run starts with the bias enable low, every tail dead and both outputs of each latch at VDD, so its `bias_start.spice` is empty. Each main part prints how far `vbn` has moved 1 ns before the first block (`vbn_move_mv`, -0.01 to -0.25 mV over the corners), which shows that the held point is the bias block's own.

## Parts

signoff's 30-minute time-out was too close for the whole deck in one process on a loaded machine, so `run.sh` runs it in parts, given on the command line as `ngspice -D part=N`. The deck needs a part, because the power-up run and the main run start differently:

| Part | Folder | Simulates | Figures |
|---|---|---|---|
| 1 | `powerup` | the power-up run, 80 ns | `powerup_max_mv`, `powerup_low_mv`, `powerup_release_ns`, `powerup_settle_mv` |
| 2 | `low` | the main run up to 2.5 ns after block 5 | blocks 0 to 5, `supply_full_ma`, `vbn_move_mv` |
| 3 | `high` | blocks 6 to 11 and the reset | blocks 6 to 11, `kill_ns` |

Part 3 starts where the whole run stands before block 6: bias up, gate closed, `half` low and the tank at the greatest swing. It skips the first 75 ns of the main run (`tskip`, a whole number of divider cycles), so block 6 comes 8.4 ns after the start and meets the tank and every divider clock at the phase it has in the whole run. The `d2` stand-in's period is 333.33 ps, not an exact third of a nanosecond, so its delay in part 3 is set to the phase it has reached after 75 ns.

Under a mismatch sample (signoff sets `SIGNOFF_SEED`) only the pulse row (`runt_free_mismatch`) is judged, so the script leaves part 1 out there and prints none of the power-up figures.

The gate is closed at both cuts, so every output pulse lies inside one part. The script runs `tsmeasure pulses` on the waveforms of parts 2 and 3, and combines the parts' figures:

| Figure | From |
|---|---|
| `tank_low_vpp`, `tank_high_vpp` | the swing table |
| `min_pulse_pct` | least of parts 2 and 3 |
| `pulses` | sum of parts 2 and 3 |
| `swing_min_mvpp`, `ack_margin_ns` | least of parts 2 and 3 |
| `out_gate_ns` | greatest of parts 2 and 3 |
| `kill_ns` | part 3 |
| `powerup_max_mv`, `powerup_low_mv`, `powerup_release_ns`, `powerup_settle_mv` | part 1 |
| `supply_full_ma`, `vbn_move_mv` | part 2 |
| `cpu_powerup_s`, `cpu_low_s`, `cpu_high_s`, `cpu_buffer_s` | CPU seconds of each part and their sum |

Every measured vector is set to a value its measure cannot give before the measure runs, and a part whose measure finds nothing prints an error line and leaves out the figures built on it. Parts 2 and 3 start from the same operating point, so each prints the bias on `vbn` at its first time point (`vbn_start_v`), and the script stops if the two differ. The script also stops on a failed ngspice run (the operating point included), on any error line and on a figure that is missing.

## Running it

```
signoff sim signoff/tilesynth.toml buffer --corner tt --out build/outbuf/tt
signoff sim benches/crossings.toml buffer --corner fast_high_rc --out build/outbuf/fast_high_rc
```

A part can be run by hand in a run folder of the script, for example `ngspice -D part=3 -D tank_low_vpp=0.749 -D tank_high_vpp=1.253 -b buffer.sp` in `high/`.
