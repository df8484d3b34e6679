# Start-up and calibration logic

The logic starts the loop, finds the oscillator's band, loads the pump trim, closes the loop and then watches lock, Vctrl and the reference. It is synthesisable SystemVerilog under `rtl/`, one module a file, with `pll_logic` as its top. Almost all of it runs on the logic clock, which is the reference divided by 2 (about 100 MHz) and is made from `ref_clk` inside the RTL; while the reset is held the logic clock is the reference itself. Because that clock stops with the reference, the loss-of-reference watchdog runs on the divider output divided by 2 instead, and the LOCK pin and the pump's tri-state are formed outside the logic clock.

| Module | Clock | Function |
|---|---|---|
| `pll_logic` | | top, pin logic, reset distribution |
| `ref_clock_divider` | `ref_clk`, both edges | logic clock at ref/2, the reference itself while the reset is held |
| `reset_sync` | each domain | reset that asserts at once and releases on the second edge |
| `sequencer` | logic | start-up, band search, trim, release, window check, time-outs, divider watch |
| `div_edge_counter` | `div_clk`, logic | divider edges in Gray code, read on the logic clock |
| `hit_capture` | `ref_clk` falling, logic | `lock_hit` taken once a reference period |
| `lock_detector` | logic | lock from windows of 16 cycles |
| `output_control` | logic | output gate and rate select |
| `gate_monitor` | logic | gate-closed acknowledge, resolved, and its time-out |
| `ref_watchdog` | `ref_clk`, `div_clk`/2 | loss of reference |
| `registers` | logic | register block |
| `sync_bit` | logic | two-flop synchroniser |

## Ports

| Port | Dir | Meaning |
|---|---|---|
| `ref_clk` | in | buffered reference from `pll_core`; the logic clock is made from it |
| `div_clk` | in | divider output, 200 MHz in lock; the watchdog runs on it divided by 2 |
| `rst_n` | in | asynchronous reset |
| `lock_hit` | in | level from the detector's two sampling flops, held until their next sample |
| `vlo`, `vhi` | in | Vctrl under or over the monitor's taps |
| `gate_closed` | in | acknowledge from the output path that the gate is closed, resolved there on divider clocks and held high while `en` is low |
| `reg_we`, `reg_addr[3:0]`, `reg_wdata[7:0]` | in | register write; `reg_we` is synchronised, address and data stable while it is high |
| `reg_rdata[7:0]` | out | read-back of `reg_addr` |
| `en` | out | bias enable; low also sets the output buffer's static kill |
| `band[3:0]`, `trim[3:0]` | out | bank code (0 is the highest band) and pump trim |
| `park`, `hiz`, `pfd_clr`, `guard` | out | Vctrl park, pump tri-state, detector clear, pulse guard |
| `out_en`, `out_half` | out | output gate and half-rate select |
| `lock` | out | LOCK pin, the logic's lock AND NOT `lor` |
| `lor` | out | loss of reference, asserted from reset |
| `cal_fail` | out | calibration failed |

## Normal start-up

After reset the sequencer waits in IDLE with the output gated, Vctrl parked and the pump tri-stated. Writing CTRL bit 0 starts a cold start. We raise `en` once the gate is seen closed, wait 32 logic cycles for the bias, and also wait until `lor` has fallen, because the watchdog only runs once the oscillator does.

The band search is a successive approximation from the MSB with Vctrl parked. For each trial band we wait 8 cycles and then count divider edges over 128 cycles. At the target frequency that count is 256, and one count is about 23 MHz of oscillator frequency. A count of at least 256 means the trial band still reaches the target, so we keep the bit, which adds capacitance (band 0 is the fastest). The search therefore ends on the slowest band whose count reads at least 256 at the park voltage. Since one count is about 23 MHz and a count can read one high or one low, that band may lie up to about one count under the target at the park voltage, and the loop then locks above the park voltage, as far as the monitor's upper tap (at tt up to about 0.07 V above the park voltage) before the window check steps it. Otherwise it locks below the park voltage, by up to about one band's spacing and one count. The trim table is chosen for all of these lock points (Loop model, "Trim table").

For example, at 200 MHz on the model's hand-made typical parameters the trials are band 8 (count under 256, bit dropped), band 4 (kept), band 6 (kept) and band 7 (dropped), and the search ends on band 6, which locks at 0.548 V.

A search that ends on band 0 or 15 counts that band once more. Band 0 is kept when the count is at least 253, and band 15 when it is at most 259, because the pump's window can still reach the target from the park voltage. Otherwise `cal_fail` is set. A search ending on any other band is not checked, and a real failure there is left to the acquisition time-out.

The trim is then read from the TRIMTAB registers for the chosen band, and the loop is released over three cycles: the park switch opens, then the detector clear falls, then the pump leaves tri-state. The acquisition timer starts here.

After 160 cycles of settling the sequencer reads the synchronised `vlo` and `vhi`. If `vhi` is high, Vctrl is too high and the oscillator is slow in this band, so we step to the next faster band (code - 1). If `vlo` is high we step to code + 1. To step, the loop is opened again (gate, park, tri-state), held parked for 32 cycles, given the new band and its trim, and released. There is one step only, since a band step moves Vctrl by more than the window is wide, and an end band cannot step outwards. After the release the sequencer tracks lock.

## Lock, drift and time-outs

The lock detector runs only while the sequencer tracks. It cuts time into windows of 16 logic cycles. A window is good when it counted 31 to 33 divider edges and saw no lock hit. Three good windows in a row raise lock and two bad ones in a row drop it. `guard` follows lock. The tolerance of one edge either way is needed because in lock the divider edge lands on the logic's sampling instant.

`lock_hit` is a level that the detector's sampling flops hold until their next sample, which is once a reference period. We sample it on the falling edge of `ref_clk`, half a period away from the edges that move it, and the logic clock takes the last two samples, so every reference period is seen.

While locked, a high `vlo` or `vhi` sets the drift bit in STATUS and leaves lock and the band alone. The bit is cleared when a cold start is asked for (enable, recalibrate or the reference's return), and so are `cal_fail` and FAULT.

If lock has not been reached 400 logic cycles (4 µs at 200 MHz) after a release, or after it was lost, the sequencer runs a cold start again with the bias left on. A second time-out without lock in between sets `cal_fail`. With `cal_fail` the loop stays open and the output gated until CTRL asks for a recalibration or enable is cleared.

## Output

The output is enabled while the sequencer tracks, lock is high and CTRL bit 1 asks for it. When CTRL bit 2 differs from `out_half`, the gate is closed first. `out_half` changes only when the gate-closed acknowledge has been seen and `out_en` has been low for three cycles, and the gate opens again two logic cycles after the change. A write that enables the output and halves the rate together therefore switches the rate first.

## Loss of reference

The watchdog cannot use the logic clock, which stops with the reference. Every rising reference edge steps a 2-bit Johnson count and every falling edge a toggle, which together form a 3-bit Gray code that repeats every 8 edges. The watchdog clock is `div_clk` divided by 2, and both of its edges sample the code. When two samples one watchdog period apart are equal, no reference edge came in that period and `lor` is raised half a watchdog period later. `lor` falls after four watchdog periods in a row with edges.

In lock both watchdog edges fall on rising reference edges, while the falling reference edges lie half a period away from them. A single missing reference pulse leaves a gap of 1.5 reference periods, and every watchdog period contains at least one falling edge, so one missing edge never raises `lor` even with the divider edge jittering across the reference edge. A stopped reference raises it at most about 3 reference periods after the first missing rising edge. A reference that stops high misses its falling edge half a period before that, so after its first missing (falling) edge `lor` rises half a period later than the figures here say. A second sampling stage would add half a watchdog period, which could push the worst case to 4 periods, so the samples are used after one stage, with half a watchdog period to settle.

`lor` resets asserted, so a reference that is missing at power-up is reported. It tri-states the pump directly (`hiz` is the sequencer's `hiz` OR `lor`), and the LOCK pin is the logic's lock AND NOT `lor`, so LOCK falls with the reference although the logic clock has stopped. When the reference returns, the synchronised `lor` sends the sequencer back to a full cold start with the bias on. The watchdog needs the oscillator, so with `en` low it holds its last state.

## Stopped divider

The watchdog, the divider-edge counter and the output buffer's acknowledge all run on the divider chain, so when the chain stops they all freeze. `lor` keeps its last value, which is low in lock, the count stops, and `gate_closed` no longer follows `out_en`, because the buffer resolves `out_en` on divider clocks. A sequencer that waited for the acknowledge would then wait for ever with the output open at whatever frequency the oscillator drifts to. Every wait of the logic on the divider domain therefore has a bound:

| Wait | Bound | Module |
|---|---|---|
| divider edges, from TRIAL to TRACK | 16 cycles without a change of the count | `sequencer` |
| gate-closed acknowledge, for band, trim, `en` and `out_half` in every state | 64 reference periods (32 cycles of ref/2) with `out_en` low and no acknowledge | `gate_monitor` |
| `lor` falling in BIAS | 128 cycles after `en` rose or BIAS was entered | `sequencer` |
| lock in TRACK | 400 cycles, the acquisition time-out | `sequencer` |

In normal operation the divider gives about two edges a cycle, the acknowledge is seen within about 5 cycles of `out_en` falling (a few ns in the buffer, then two synchronising and two confirming cycles), and `lor` falls about 18 cycles after `en` rises at a cold start (bench `logic`). The bias row allows 300 ns of bias start-up, about 31 cycles.

When a bound runs out while enabled, the sequencer goes to FAIL, sets `cal_fail` and the divider-stopped bit (FAULT bit 0), and drops `en` in the same cycle without waiting for the acknowledge. `en` low sets the buffer's static kill, which ends the output on a whole half cycle (0.37 ns from `en` to the last output edge at tt, bench `buffer`) and holds `gate_closed` high, so the gate is then reported closed. `out_en` falls in the same cycle. The loop is left open as in every FAIL (parked, detector cleared, pump tri-stated), LOCK is low and the bias is off. A recalibration runs the cold start again and fails the same way while the divider stays stopped.

During a reset, or with enable cleared, a missing acknowledge drops `en` alone after 64 reference periods (32 cycles of ref/2, while the logic runs on the reference in a reset), and band, trim and `out_half` then take their reset values behind the kill. No flag is set there, since the part is being turned off. The next enable finds the divider stopped. After a reset `lor` stays high, because only divider edges release the watchdog's reset, so BIAS ends on its bound. After a disable `lor` stays low and the edge watch acts in the trial band.

The time to the flag is the figure to design against:

| Divider stops | `cal_fail` and FAULT bit 0 at most | At 195 MHz |
|---|---|---|
| while locked, or from the trial band on | 22 cycles after its last rising edge | 226 ns |
| before a cold start or during its bias wait | 128 cycles after `en` rises (or after the return of the reference) | 1.31 µs |

The 22 cycles are 4 through the Gray synchroniser and the count register (one of them for a synchroniser that misses the edge), 1 to compare, 16 of equal counts and 1 to act. A divider that stops during the bias wait with `lor` frozen low leaves BIAS after 32 cycles and is caught by the edge watch 17 cycles later, inside the second bound.

## Reset

`rst_n` low gates the output, parks Vctrl and tri-states the pump at once, through the asynchronous reset of those flops. It also drops LOCK and `guard`. Band, trim, `en` and `out_half` have no asynchronous reset. They take their reset values on the logic clock once the reset has been seen on that clock and the gate-closed acknowledge has been seen high, with `out_en` low, for two cycles. With no logic clock they hold, so a reset never moves the bank under a running output. If the acknowledge has not come 64 reference periods (32 cycles of ref/2) after `out_en` fell, the divider has stopped and `en` falls alone, as described under Stopped divider.

Everything else that feeds the sequencer (CTRL, BAND, TRIM, the lock detector and the synchronisers) is reset on the logic clock too, so no input of the sequencer moves between its clock edges when the reset arrives. The pin flops that must act at once are reset asynchronously, and so is TRIMTAB, so that it reads its reset values before the reference runs. TRIMTAB reaches the sequencer only through `trim`, which a reset catches with the pump already tri-stated and clears on the clock two cycles later. The internal resets are active high, because a simulator that starts every flop at zero then still sees an edge when `rst_n` first falls.

While the reset is held the logic runs on the reference itself, so that band, trim, `en`, `out_half` and the flops reset on the clock take their reset values during the reset even when `rst_n` is low from power-up. A ref/2 divider cannot do that in simulation: with every flop unknown and `rst_n` low from the first edge, nothing tells one phase from the other, so its output stays unknown until `rst_n` moves. `ref_clock_divider` resolves `rst_n` on two rising reference edges and retimes it onto a falling edge, and that select switches the logic clock between the ref/2 flop and `ref_clk`. It moves only while the reference is low, and the ref/2 flop is held low while the reference is selected, so no clock pulse is shorter than the reference's half period and no two rising edges come closer than one reference period. The select follows `rst_n` by 1.5 to 2.5 reference periods; the pin flops that must act at once do not wait for it. The gate's time-out counts reference periods, two a cycle at ref/2 and one a cycle on the reference, so it lasts as long in the reset as after a disable.

## Registers

Writes are taken on the rising edge of `reg_we` after two synchronising flops, so a write needs the reference. Reads are combinational from `reg_addr`.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 output enable, 2 half rate, 3 manual codes, 4 recalibrate (self-clearing, reads 0) | 0 |
| 1 | BAND | write: manual band; read: band in use | 0 |
| 2 | TRIM | write: manual trim; read: trim in use | 0 |
| 3 to 10 | TRIMTAB | two trims each, low nibble the even band (address 3 holds bands 0 and 1) | from `rtl/trim_table.svh` |
| 11 | STATUS | 0 lock, 1 loss of reference, 2 calibration failed, 3 Vctrl drift, 7:4 sequencer state (read only) | |
| 12 | FAULT | 0 divider stopped, set with `cal_fail` when a bound on the divider domain runs out (read only) | 0 |

`rtl/trim_table.svh` holds one 64-bit constant, `TRIM_TABLE_RESET`, with the trim of band b in bits 4b+3 to 4b. `make model-trimtab` regenerates it from the committed parameter files of the three sign-off corners and the six crossings (`model/params/`), as the file's header says.

With CTRL bit 3 the cold start loads BAND and TRIM instead of searching and skips the window check. A change of BAND, TRIM, TRIMTAB or the manual bit takes effect at the next cold start (recalibrate, enable, or the reference's return).

| State | Code | Loop |
|---|---|---|
| IDLE | 0 | open, `en` low |
| BIAS | 1 | open |
| TRIAL | 2 | open, band set, settling |
| COUNT | 3 | open, counting |
| TRIM | 4 | open, band and trim loaded |
| RELEASE | 5 | park, clear and tri-state released in turn |
| SETTLE | 6 | closed |
| STEP | 7 | open, band step |
| TRACK | 8 | closed, lock detector on |
| FAIL | 9 | open, `cal_fail`; `en` low after a divider stop |

## Clock domains

| Clock | Source | Notes |
|---|---|---|
| `ref_clk` | reference buffer | ref/2 flop and the first two stages of its select, watchdog's rising-edge count, reset synchroniser |
| `ref_clk` falling | reference buffer | `lock_hit` samples, watchdog's falling-edge toggle, the logic clock's select |
| logic clock | ref/2 from `ref_clock_divider`, or `ref_clk` itself through its select while the reset is held | everything else |
| `div_clk` | divider chain, up to about 220 MHz while searching | divider-edge Gray counter, watchdog clock divider |
| watchdog clock | `div_clk`/2, generated in `ref_watchdog`, both edges | watchdog samples and `lor` |

The reference and divider domains are asynchronous to each other. Every crossing is either a Gray code (divider edges into the logic, reference edges into the watchdog), a two-flop synchroniser (`vlo`, `vhi`, `lor`, `gate_closed`, `reg_we`), or the `lock_hit` samples. The path from the falling-edge `lock_hit` samples to the logic clock is a half-period path inside the reference domain. The flow's constraints declare both generated clocks and bound every crossing between the two domains, as described under Flow.

## Verification

`make logic-lint` runs `verilator --lint-only -Wall` on `rtl/` and Yosys with `read_slang` and `synth -top pll_logic`. Verilator prints no warning. Its only waiver is SYNCASYNCNET on `rst_n` and on the logic-domain reset, which are sampled as data on purpose (by the logic clock's select and by `in_reset`). Yosys's generic synthesis gives 1222 cells, 276 of them flops.

`make logic-reset` runs the reset test in Icarus (`benches/logic/reset_tb.sv`) at three starts of the reset: `rst_n` high and falling 200 ns after the clocks start, `rst_n` low from time zero by an assignment at time zero, and `rst_n` low from time zero by its declaration alone, with no event for the simulator. Every flop starts at X. The clocks run, `rst_n` is held low for 2 µs while the testbench answers `gate_closed` 12 ns after `out_en` as the output path would, and after the release the test counts the output bits, and the read-back bits of all 16 addresses, that are X or Z, once 20 ns after the release and once 500 ns later. It prints each start's count and their sum, `reset_unknowns = 0`. The logic that divided the reference with no select, taking its phase from an edge of `rst_n`, gave 0, 24 and 169 at the three starts. With the trim's clear taken out of the sequencer's reset branch, by hand, the test gives 8 at each start, `reset_unknowns = 24`.

Bench `logic` (`benches/logic/run.sh`) runs the reset test, then builds the C++ bench in `benches/logic/bench.cpp` against the model library and runs it on `model/params/tt.txt` (or the file named by `LOGIC_PARAMS`). It prints each start's count and `reset_unknowns`, then `failures`, the number of cases with any failed check, with one line for each such case. A missing parameter file, a failed build or a bench that stops ends the script with an error. Every case checks, after every evaluation of the logic, that the band moves only with the pump tri-stated, Vctrl parked and the output gated, that trim and `en` move only with the gate closed (except that `en` may fall with the gate open once a case has stopped the divider), that `out_half` moves only with the gate closed, that `lor` always has the pump tri-stated, that LOCK is never high with `lor`, and that `cal_fail` never has the output enabled. The two cold-start cases also report how long `lor` took to fall after `en` rose, which must stay under half its bound of 128 cycles. Every cold start is checked against the search's expected outcome (the slowest band counting at least 256, within 1.5 counts, from straight lines through the parameter file's oscillator points) and against the window check (a step exactly when the settled Vctrl was outside the taps, towards the centre, at most once).

| Case | What it does and checks |
|---|---|
| `cold_195`, `cold_205` | cold start to LOCK within 12 µs, LOCK held 2 µs, phase error under 50 ps, output on at full rate |
| `end_band_0`, `end_band_15` | oscillator scaled so that band 0 counts 254.5, or band 15 counts 257.5, with Vctrl parked; the end band is kept and locks |
| `cannot_reach` | oscillator scaled so that band 0 counts 250: `cal_fail`, output never opened, loop left open, STATUS bit 2 |
| `never_locks` | 0.5 ns of divider jitter, past the lock hit's threshold: two searches, then `cal_fail` from the time-out, output never opened |
| `missing_edge` | one reference pulse dropped in lock, on both parities of the watchdog clock: no `lor`, LOCK again |
| `reference_stop` | reference stopped in lock after a rising edge of either parity against the watchdog clock, at five points of the period: `lor` within 4 periods of the first missing rising edge, pump tri-stated, LOCK low, frequency within 2% for 2 µs |
| `reference_return` | reference stopped for 3 µs, then back at 205 MHz: one full search, LOCK within 12 µs, output on again |
| `no_reference` | no reference after power-up: `lor` high, nothing enabled; then a cold start |
| `reset_search` | reset in the middle of a count: gated, parked and tri-stated at once, codes reset no sooner than two cycles after the gate is closed, CTRL and the sequencer reset, then a cold start |
| `reset_locked` | the same with the output running, so the codes wait for the gate-closed acknowledge |
| `reset_no_clock` | reset with the reference stopped: pins at once, codes held without a clock and reset once it returns |
| `register_writes` | TRIMTAB, BAND, TRIM, STATUS and CTRL written during the search: read-back, lock, trim taken from the new table, half rate |
| `rate_change` | half and full rate with the output running, and an enable written with half rate: one rate switch and one opening, two logic cycles apart at least |
| `jitter_lock` | divider jittered by 0.6 of the lower lock-hit threshold, across the sampling instant: LOCK never falls in 8 µs |
| `window_edge` | after the search the lock point is moved 30 mV outside and inside each tap: one step outside, none inside, LOCK held |
| `drift` | the lock point drifts past the high tap over 20 µs: drift bit set, LOCK and codes untouched |
| `disable` | enable cleared in lock: gate closed first, then `en`, band and trim reset, IDLE |
| `manual_codes` | manual BAND and TRIM used without a search, then a recalibration reruns the cold start |
| `divider_stop` | divider stopped in lock, with the output at full rate, at half rate and disabled, at two points of the logic cycle: `cal_fail`, STATUS bit 2 and FAULT bit 0 within 22 cycles, FAIL with the loop parked, cleared and tri-stated, `en` and `out_en` low with `cal_fail`, gate reported closed, LOCK low, band and trim held |
| `divider_stop_search` | the same, stopped during a band count and during settling |
| `divider_stop_reset` | reset with the divider stopped in lock: gated, parked and tri-stated at once, `en` low 32 to 33 cycles after `out_en` on the gate time-out, band and trim reset only after the gate is reported closed; then an enable: `lor` held, and FAIL with both flags within 128 cycles of `en` rising |
| `divider_stop_disable` | enable cleared just after the divider stopped: `en` low on the gate time-out, band and trim reset behind the kill, IDLE with no flag |

### Results

Bench `logic` on `model/params/tt.txt`, which bench `blocks` writes at tt from the schematic netlists, run as `signoff sim signoff/tilesynth.toml logic` on the tree that runs the logic on the reference while the reset is held (43 CPU s with the build). The figures are from the model and are not sign-off figures of the loop.

| Figure | Value |
|---|---|
| `failures` (24 cases) | 0 |
| `reset_unknowns` | 0 |
| cold start at 195 MHz, write to LOCK | 8.16 µs |
| cold start at 205 MHz | 7.76 µs |
| end band 0 or 15 | 9.32 µs |
| reference return, at 205 MHz | 7.74 µs |
| `lor` after the first missing rising edge, worst of ten stops | 3.02 reference periods |
| `lor` falling after `en` at a cold start (bound 128) | 18.7 and 18.7 cycles |
| divider stop in lock to `cal_fail`, worst of six stops (bound 22) | 20.25 cycles |
| `out_en` low to `en` low on the gate time-out, in reset and after a disable | 32 and 33 cycles |
| `en` to `cal_fail` with `lor` held (bound 128) | 128 cycles |

With the search-compare fault (`tests/faults/search_compare.patch`) applied to a copy of the project, the same bench printed `failures = 22` of 24 cases (again on the tree with the reset's clock select, `make logic-fault`): the 19 of the first 20 that the fault also fails on the logic before the divider bounds, and three divider-stop cases, whose cold start does not lock. Without the fault, the logic before the bounds fails the four divider-stop cases and passes the other 20, because no `cal_fail` comes within 4 µs of any stop.

Not run yet: any simulation of the logic with the transistor blocks.

## Flow

`flow/run.sh` takes `pll_logic` through the stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2) and then times the routed block itself. The flow's own slang front end reads `rtl/*.sv` with `rtl/` on the include path, so the RTL goes in as it is, with no conversion step. The floorplan is fixed at 30% core utilisation and a placement density of 0.5. The flow repairs setup and hold at the slow and fast corners together (`CORNERS = slow fast`) with a hold margin of 50 ps. `make flow` runs the script into `build/flow/`, and bench `flow` runs it under signoff for the rows `flow_routed`, `flow_setup` and `flow_hold`.

### Clocks and crossings

The constraints are in `flow/pll_logic.sdc`. Every clock is timed at the top of its range:

| Clock | Source | Period | Notes |
|---|---|---|---|
| `ref_clk` | port | 4.878 ns | 205 MHz reference, both edges used |
| `logic_clk` | `ref_clk`/2 | 9.756 ns | generated on the buffer after the logic clock's select |
| `logic_bypass_clk` | `ref_clk` | 4.878 ns | the logic clock while the reset is held, on the same buffer, logically exclusive with `logic_clk` |
| `div_clk` | port | 4.545 ns | 220 MHz, the divider's fastest rate while the search counts the top band |
| `watchdog_clk` | `div_clk`/2 | 9.091 ns | generated on the buffer after its flop, both edges used |

`ref_clk`, `logic_clk` and `logic_bypass_clk` form one group and `div_clk` and `watchdog_clk` the other, and the two groups are asynchronous. The paths between them are the Gray counter into the logic, the reference's Gray code into the watchdog, the `lor` synchroniser, the `lor` flag on its way to `hiz` and `lock`, and the reset into the divider's reset synchroniser. They have no hold check and a `set_max_delay -ignore_clock_latency` of one divider period, which keeps a Gray code's skew under one period of either clock. Inside the reference group everything is timed as usual, including the half-period paths from the falling-edge `lock_hit` samples to the logic clock and from the select's falling-edge flop to the ref/2 flop. Every path inside the logic is timed against both logic clocks, so at the reference's period too; the ports are timed against `logic_clk` alone, since the reset ignores them.

The inputs that land on synchronisers (`rst_n`, `vlo`, `vhi`, `gate_closed`, `reg_we`) and the register bus, which is held across the synchronised write strobe, get an input delay of a fifth of the logic period against `logic_clk` and no hold check. `lock_hit`, which moves 1.2 ns (tt) to 1.5 ns (slow process at -40 C) after a reference edge in bench `pfd`, is given 0.2 to 2.0 ns after the rising edge of `ref_clk`. Outputs get a fifth of the logic period and 10 fF, and every input is driven by an `sg13g2_buf_4`. The clock uncertainty is 100 ps for setup and 50 ps for hold. The 5% derate (`set_timing_derate -early 0.95 -late 1.05`) is part of the SDC, so the flow already repairs against derated delays.

Some settings work around the tools on this platform. The clock tree builder crashes on a generated clock defined on a flop's own output, so a hook after synthesis (`flow/clock_roots.tcl`) puts an `sg13g2_buf_4` behind the logic clock's select and behind the watchdog's divider flop, and the SDC defines each generated clock on whatever drives its clock net, which is then that buffer. The tree builder also stops on a second clock on one pin (CTS-0114), so `logic_bypass_clk` is not in `flow/pll_logic.sdc`: `flow/bypass_clock.tcl` adds it, through the flow's hook after the clock tree (`POST_CTS_TCL`), which carries it into the constraints of global routing and its timing repair, and in each of the project's timing sessions. Synthesis, placement and the repair after the tree see `logic_clk` alone. The hook also marks the two buffers as netlist cells, because the tree builder leaves a net alone when a buffer from timing repair drives it. The platform's routing tracks are replaced by the cells' own grid (0.48 by 0.42 µm, `flow/make_tracks.tcl`), the global router holds back 30% of each layer (`flow/fastroute.tcl`), and the fill cells include no decaps.

### Slack and power

`route_violations` is the detailed router's count of DRC violations plus the nets that break the antenna rule. With both corners in one session the flow mixes their clock latencies, so the row figures are taken afterwards by `flow/timing.tcl` with one corner loaded a session (slow: 1.08 V and 125 C, fast: 1.32 V and -40 C). Each session extracts the routed block with OpenRCX and reads the SDC with propagated clocks. The platform ships a single set of extraction rules, so we scale the extracted R and C by 1.1 at slow and by 0.9 at fast. The script prints the worst setup and hold slack over both corners, recovery and removal included, and stops with an error if `check_setup` reports anything (an unclocked register, an unconstrained endpoint, a loop, a generated clock with no path to its source). Registers with two clocks are reported apart, and the session writes an error into the same report unless they are exactly the registers of `logic_clk` and of `logic_bypass_clk`. Slew, capacitance and fanout violations are counted as `electrical_violations`.

The power is taken in a third session at typical (1.2 V, 25 C), vectorless, with 0.1 transitions per period of the fastest clock on every input and every clock at the rate of the table above. The two generated clocks get their rate on their buffers by hand, because the timer would otherwise carry the activity of the divider flop's data input onto the whole tree. Most of the power is the flops' and the trees' on the clock edges, so it changes little with the input activity.

### Flow results

Bench `flow`'s script (`flow/run.sh`), run on the tree that runs the logic on the reference while the reset is held. Every figure comes from the flow's routed layout, extracted by OpenRCX. The second column is bench `flow` (`signoff sim signoff/tilesynth.toml flow`) on the tree before that change, with the divider bounds in place, when the logic was timed at ref/2 alone.

| Figure | Value | Before the reset's clock select |
|---|---|---|
| `route_violations` | 0 | 0 |
| `setup_slack_ns`, worst of slow and fast (at fast, `lock_hit` into its falling-edge sample, against the input's 2.0 ns) | 0.405 | 0.330 (at slow, the same path) |
| worst setup slack of `logic_bypass_clk` (at slow, the divider-edge count into the sequencer's `end_check`) | 0.59 | not timed |
| `hold_slack_ns`, at fast (between two stages of a synchroniser on the logic clock) | 0.062 | 0.056 |
| `electrical_violations` | 0 | 0 |
| cells, fill not counted | 1785 | 1851 |
| cell area | 30,727 µm² | 31,226 µm² |
| core area and utilisation | 83,702 µm², 36.7% | 85,502 µm², 36.5% |
| `power_mw`, typical, vectorless | 4.01 | 4.00 |

Of the power, 1.93 mW is in the flops, 1.87 mW in the clock trees and 0.21 mW in the other gates. The run took 338 CPU seconds (user and system) with the flow on two threads. The same script with `logic_bypass_clk` added only in the timing sessions, so that the flow repaired against `logic_clk` alone, left -0.207 ns at slow on the sequencer's paths to `count_start` at the reference's period; that is why the flow now adds the clock after the tree.
