# Output buffer bench

Bench `buffer` drives `outbuf` with the `bias` block, a 6 GHz tank stand-in and stand-ins of the divider clocks, and writes its register bits as the logic would. `benches/buffer.sp` holds the stimulus and the measures. `run.sh` is the sign-off command: it runs the deck in three processes at once and prints the bench's figures.

## Stimulus

The deck has two runs. The power-up run raises the bias enable while the tank grows to `swing_low` (0.3 V a side) over 20 ns, and gives the largest differential output while the kill holds (`powerup_max_mv`). The main run starts with the bias up and writes twelve blocks of 10 10/12 ns, six with the tank at `swing_low` and six at `swing_high` (0.8 V a side). Each block writes `en` high together with a change of `half`, and `en` low 2.4 ns later. The blocks meet the 5 ns divider cycle 10/12 ns later each time, and the high blocks 5/12 ns later again, so the twelve blocks take twelve phases. Even blocks select half rate and odd ones full rate. At the end the reset block writes `en` and `half` high and the bias enable falls 10 ns later with the gate open.

## Parts

signoff's 30-minute time-out was too close for the whole deck in one process (460 to 540 s alone, and past 30 minutes on a loaded machine), so `run.sh` runs it in parts, given on the command line as `ngspice -D part=N`:

| Part | Folder | Simulates | Figures |
|---|---|---|---|
| 1 | `powerup` | the power-up run, 20 ns | `powerup_max_mv` |
| 2 | `low` | the main run up to 2.5 ns after block 5 | blocks 0 to 5, `supply_full_ma` |
| 3 | `high` | blocks 6 to 11 and the reset | blocks 6 to 11, `kill_ns` |

Part 3 starts where the whole run stands before block 6: bias up, gate closed, `half` low and the tank at `swing_high`. It skips the first 75 ns of the main run (`tskip`, a whole number of divider cycles), so block 6 comes 8.4 ns after the start and meets the tank and every divider clock at the phase it has in the whole run. The `d2` stand-in's period is 333.33 ps, not an exact third of a nanosecond, so its delay in part 3 is set to the phase it has reached after 75 ns. With no part given, the deck runs both runs whole, as it did before the split. At tt, slow and fast the parts gave every figure of the whole deck within 0.1 ps for the gate, acknowledge and kill times and within 0.015 points of `min_pulse_pct`, against a 6.667 ps time step (Loop runs, section "Output buffer deck in three parts", schematic).

Under a mismatch sample (signoff sets `SIGNOFF_SEED`) only the pulse row (`runt_free_mismatch`) is judged, so the script leaves part 1 out there and prints no `powerup_max_mv`. This saves 54 to 77 CPU seconds a sample at tt.

The gate is closed at both cuts, so every output pulse lies inside one part. The script runs `tsmeasure pulses` on the waveforms of parts 2 and 3, and combines the parts' figures:

| Figure | From |
|---|---|
| `min_pulse_pct` | least of parts 2 and 3 |
| `pulses` | sum of parts 2 and 3 (the whole run counts one more, the gap at the cut) |
| `swing_min_mvpp`, `ack_margin_ns` | least of parts 2 and 3 |
| `out_gate_ns` | greatest of parts 2 and 3 |
| `kill_ns` | part 3 |
| `powerup_max_mv` | part 1 |
| `supply_full_ma` | part 2 (block 1, full rate) |
| `cpu_powerup_s`, `cpu_low_s`, `cpu_high_s`, `cpu_buffer_s` | CPU seconds of each part and their sum |

Parts 2 and 3 start from the same operating point, so each prints the bias on `vbn` at its first time point (`vbn_start_v`), and the script stops if the two differ. Under a mismatch sample this shows that every part drew the same devices. The script also stops on a failed ngspice run, on any error line (the deck reports each measure that found nothing), and on a figure that is missing.

## Running it

```
signoff sim signoff/tilesynth.toml buffer --corner tt --out build/outbuf/tt
```

A part can be run by hand in a run folder of the script, for example `ngspice -D part=3 -b buffer.sp` in `high/`.
