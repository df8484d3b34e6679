# Model parameter file

Bench `blocks` measures every block at its corner and writes what the loop model needs into one text file, `params.txt`, in its own run folder. The model reads nothing else. A parameter file is plain text with one `name = value` line a parameter. A value is a number, or for a list several numbers separated by spaces. Lines starting with `#` are comments, and the first comment lines of a committed file name the generator and the run that made it.

The model stops with a message that names the entry, and a non-zero exit, when an entry is missing, appears twice, is not known, does not parse as a number, has the wrong count of numbers, or lies outside the range given below. `tsmodel drift` and `tsmodel step` need fewer entries (the oscillator curves and monitor trip points; the step's own, listed in "Loop model", section "Monitor, gate and logic"), and the loop mode of bench `blocks` writes only the step's entries; every entry a file holds is still checked.

Units are in the names. Currents into the filter are positive for UP.

## Corner

| Name | Range | Meaning |
|---|---|---|
| `vdd_v` | 1.0 to 1.4 | supply of the run |
| `temp_c` | -50 to 150 | temperature of the run |
| `divide_ratio` | 30 | oscillator cycles a divider period |

## Oscillator (bench `osc` decks, with `bias`, `div2_cml` and `outbuf` on the tank)

| Name | Range | Meaning |
|---|---|---|
| `osc_vctrl_v` | 4 to 8 values, rising, 0 to 1.4 | control voltages at which every band was run |
| `osc_band0_ghz` ... `osc_band15_ghz` | one value per `osc_vctrl_v` point, rising, 3 to 9 | frequency of the band at each point |

Between points the model uses a monotone cubic through them, and outside the points a straight line with the end slope.

## Charge pump (bench `cp` decks, with `bias`)

| Name | Range | Meaning |
|---|---|---|
| `cp_up_ua` | 16 values, 10 to 1000 | UP current for trim 0 to 15, output at VDD/2 |
| `cp_dn_ua` | 16 values, 10 to 1000 | DN current for trim 0 to 15, output at VDD/2 |
| `cp_leak_na` | -1000 to 1000 | current into the filter with `hiz` high, output at VDD/2 |
| `cp_offset_ps` | -100 to 100 | net charge of a pulse pair at zero error (detector deck) over the mean DC current of the deck's trim |

## Phase detector (bench `pfd` decks, and the detector deck with the pump and filter)

| Name | Range | Meaning |
|---|---|---|
| `pfd_reset_ps` | 50 to 500 | UP and DN pulse width at zero phase error |
| `pfd_dead_zone_ps` | 0 to 100 | smallest phase error that moves net charge |
| `pfd_error_ps` | 5 to 32 values, rising, -2000 to 2000, with points below and above zero | phase errors of the detector deck's cycles, divider edge less reference edge at VDD/2 |
| `pfd_charge_ps` | one value per `pfd_error_ps` point, never falling, -2000 to 2000 | net charge of that cycle less the charge at zero error, over the DC current of the leading side at the deck's trim (UP for errors from zero up) |
| `pfd_hit_lead_ps` | 20 to 500 | smallest reference-leading error that gives `lock_hit` |
| `pfd_hit_lag_ps` | 20 to 500 | smallest divider-leading error that gives `lock_hit` |
| `pfd_guard_ns` | 0.2 to 5 | divider edge to pump forced off, `guard` high |

The detector deck runs the pump at trim 8, and the bench's script divides its charges by that trim's DC currents from the pump deck. The model multiplies the curve by the DC current of the trim in use, so the curve's shape is taken to hold at every trim. It is linear between its points and continues with slope one past its ends. An ideal detector has `pfd_charge_ps` equal to `pfd_error_ps`; ours does not. For example, in the deck at tt (schematic, this tree) a 5.9 ps error moves 13.1 ps of the DC current's charge and a 100 ps error 136 ps.

## Dividers and reference buffer

| Name | Range | Meaning |
|---|---|---|
| `div_delay_ps` | 0 to 2000 | tank zero crossing to `div_clk` at VDD/2 |
| `ref_delay_ps` | 0 to 2000 | `ref_in` to `ref_clk` at VDD/2 |

## Filter and park (bench `lpf` decks)

| Name | Range | Meaning |
|---|---|---|
| `lpf_r1_ohm`, `lpf_r3_ohm` | 1e3 to 2e4 | R1 and R3 |
| `lpf_c1_f` | 1e-11 to 2e-10 | C1 |
| `lpf_c2_f` | 5e-13 to 1e-11 | C2 with the pump's output capacitance |
| `lpf_c3_f` | 1e-13 to 3e-12 | C3 with the varactor, monitor and wire load on Vctrl |
| `lpf_park_ohm` | 10 to 1e5 | Thevenin resistance of the park divider on C1 |
| `lpf_park_v` | 0.3 to 0.9 | park voltage |
| `lpf_leak_na` | -1000 to 1000 | current into C1 from the open park switch |

## Monitor, bias and output gate

| Name | Range | Meaning |
|---|---|---|
| `vmon_lo_v` | 0.2 to 0.8 | Vctrl under which `vlo` is high |
| `vmon_hi_v` | 0.3 to 1.0, above `vmon_lo_v` | Vctrl over which `vhi` is high |
| `bias_startup_ns` | 10 to 1000 | `en` to both bias outputs within 1% |
| `out_gate_ns` | 0.1 to 100 | `out_en` falling to the gate-closed acknowledge |

## Noise estimates

Each source is given as a power spectral density with a white part and a flicker part, S(f) = white + flicker / f, except the oscillator, whose free-running phase noise is S(f) = f2 / f² + f3 / f³. Phases are in radians at the block's own output. The filter resistors' thermal noise is computed by the model from `lpf_r1_ohm`, `lpf_r3_ohm` and `temp_c`.

| Name | Range | Meaning |
|---|---|---|
| `noise_ref_white_rad2_hz`, `noise_ref_flicker_rad2` | 0 to 1e-6 | reference buffer and detector, referred to the reference phase |
| `noise_div_white_rad2_hz`, `noise_div_flicker_rad2` | 0 to 1e-6 | divider chain, phase of `div_clk` |
| `noise_cp_white_a2_hz`, `noise_cp_flicker_a2` | 0 to 1e-15, 0 to 1e-12 | pump output current noise with both sources on, bias block noise removed |
| `noise_bias_cp_white_a2_hz`, `noise_bias_cp_flicker_a2` | 0 to 1e-15, 0 to 1e-12 | pump output current noise from the bias block alone |
| `noise_vco_f2_rad2hz`, `noise_vco_f3_rad2hz2` | 0 to 1e6, 0 to 1e10 | free-running oscillator phase noise, bias block noise removed |
| `noise_bias_vco_f2_rad2hz`, `noise_bias_vco_f3_rad2hz2` | 0 to 1e6, 0 to 1e10 | oscillator phase noise from the bias block alone |

The pump's noise flows only while its sources are switched to the filter, so the model scales it by the on-time of a locked cycle over the reference period.
