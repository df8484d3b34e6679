# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic simulations at the corner named.

## Charge pump (`cp`)

- Two instance names (`XPCB`, `XPCb`) collided, because ngspice ignores case. Renamed.
- An uncascoded l=0.5u sink moved from 19.0 to 22.7 µA over the 0.35 to 0.80 V window. Both sides now have wide-swing cascodes.
- The cascoded units ran 13% low, because a unit at Vds ≈ 0.2 V carries less than the reference at Vds = vbn. A copy device held at Vds = vbn by a small replica loop now sets the cascode mirrors. That loop has a second, zero-current state, so a weak leak device starts it.
- At the slow corner with the output at 0.80 V the PMOS cascodes left saturation and UP fell by 3.8% (6.8% at trim 15). Longer and wider cascodes, a lower source Vds (about 0.15 V) and switches twice as wide fixed it.
- The dump buffer sources or sinks only about 80 µA, so during a long one-sided pulse in acquisition the dump node leaves Vout. Locked pulses and the measured currents are not affected. Still open: a class-AB output stage would cost about 0.2 to 0.3 mA.

## Bias (`bias`)

- At the fast corner the start-up detector (w=1u l=0.13u, driven by `vbg`) never turned fully off and kept injecting current into the core. It is now a copy of the w=2u l=0.5u reference device, which turns off once about 1 µA flows at any corner.
- The block drew 14 µA while disabled, because the pulled-up node fed the amplifier backwards through its input device. A footer switch on the amplifier load, gated by `en`, fixed it (0.01 µA at tt).
- Start-up took 296 ns at tt and 500 ns at the slow corner. Doubling the core current and the amplifier tail and cutting the compensation capacitor to 0.38 pF gave 144, 233 and 95 ns (tt, slow, fast).

## Loop filter (`lpf`)

- Parking C1 at VDD/2 within 0.3 µs is impossible from a 0.05 mA divider (a 6 kΩ Thevenin source against 72 pF is a 430 ns time constant). The park divider now sits on C1 at 0.52 kΩ and draws about 0.6 mA only while parked.
- The extracted C2 came out negative at the fast-hot crossing, because the park switch's leakage corrupted the 1 kHz point. The extraction now uses the 1 MHz and 60 MHz points only.
- At the fast-hot crossing (ff, 1.14 V, 125 C) the open park switch leaked 461 nA onto C1. Most of it was channel current of the 64 µm PMOS header (554 nA into C1 at 0.35 V, against 90 nA out through the NMOS footer), so stacking the footer alone could not help. Each switch is now a stack of two whose middle node is held at the far rail while open, and the device on the filter side then sits 0.35 V or more below threshold. The leak there is now 8.9 nA, nearly all of it the p+ junction of the filter-side PMOS (about 90 pA per µm hot), which is why that device is the narrower of the header's two. The stacks keep the old Ron, so the park time did not move.

## Vctrl monitor (`vmon`)

- `vhi` never tripped, because a w=1u l=3u PMOS load had too large a Vsg and pushed the pair out of saturation. It is now w=3u l=2u.

## Measurement tool (`measure`)

- A frequency test ended its window exactly at 2 ns, but the generated time axis stopped one rounding step short, so the tool rightly refused. The test now ends on the axis's last sample.
- The first test set did not notice a wrong pump threshold. A test with a partial-swing UP pulse now catches it.

## Output buffer (`outbuf`)

- First attempt: latches stacked on `vbn` tail mirrors had no headroom at 1.2 V. Body effect raised the upper pairs' threshold by about 0.2 V and the lower pairs fell into triode, so the latch swing was about 0.1 V. Driving the latch clocks from a 6 GHz clock buffer did not help either, because the buffer was RC-limited and its output swung only 0.3 V peak-to-peak against the 0.6 V needed. The output never switched. The second attempt dropped the clock buffer and AC-couples the tank straight onto the clock devices, which sit at the bottom of every latch.
- With single-ended ring latches compared against a reference (0.2 V of overdrive), the half-rate ring never resolved and settled into a small 6 GHz oscillation. The ring is now differential, with a kill device three times wider for the gating.
- With the clock devices' DC level from a 1.5 µm diode at 20 µA (0.57 V) the clock peaks reached only 0.81 V and the latches barely switched. A 0.4 µm diode (about 0.75 V) made tt and fast work.
- A 10 µm output mux pair loaded the ring too heavily at 6 GHz. It is now 6 µm, with the ring on 500 Ω loads at 800 µA.
- At the slow corner the second attempt still emits 111 ps pulses (33% of the 333 ps half-rate period) about 0.5 ns after `en` falls at half rate, where the half-rate swing is only 0.25 V peak-to-peak (bench `buffer`, slow, `min_pulse_pct` 33.2).

## Divider chain (`div2_cml`, `div23_cml`, `cml2cmos`, `div23_cmos`)

- The first `div2_cml` never toggled, because its 4 µm latch pair at 0.5 mA had a loop gain gm·R of about 0.9. It now has a 12 µm latch pair, a 16 µm data pair and 450 Ω loads.
- The `div2_cml` tails were starved. With a 0.67 V clock common mode the tail node sat at 0.04 V and the chain drew 0.8 mA instead of 2 mA. The clock common mode is now 0.8 VDD.
- A perfectly balanced toggle ring stayed at its metastable point in simulation. The two output wire loads of `div2_cml` now differ by 1 fF, so every bench starts it.
- The 2/3 cells at first divided by 2 only, because a 0.4 V CML swing was too small to switch the clock pairs. Loads of 1.6 kΩ give about 0.5 V.
- At the slow corner the first 2/3 cell missed its divide-by-3, because the end-of-cycle latch read the weaker side of its input against `vref` with only 80 mV of margin. `vref` is now VDD − 0.18 V with reference devices twice as wide.
- A level shifter on the cells' clock inputs starved the tails at the slow corner, and an AND latch with unequal load resistors in place of `vref` did not toggle. Both were dropped.
- Still open: at the crossing of fast process, 125 C and 1.14 V, and also on slow transistors at 125 C with low R and C, the chain stops at 5.4 GHz with the tank at 0.3 V a side (bench `divider`). It divides at 6 GHz and 0.35 V and at the other three points of the range. `div2_cml` toggles for about 7 ns while its clock common mode is still rising and then settles at its balanced point once that reaches 0.8 VDD, so the 1 fF start-up difference is not what is missing. Near each crossing of a slow, small clock both clock devices conduct, and the 12 µm latch pair loses to the 16 µm data pair there. With the two widths swapped the bench met `divider_range` at every corner and crossing, but the delay deck of bench `blocks` then found no operating point at tt (the bias block's pnp again), with or without a node set on the divide-by-2's outputs, so the swap was withdrawn. A clock common mode from a threshold replica (a resistor, a diode-connected NMOS and a resistor, 0.80 V at that crossing) kept every stage toggling at 0.3 V in short hand runs, but bench `divider` then miscounted at both crossings (`range_error` 19.5 and 15.8 cycles).
- Mended. The latch pairs are now 16 µm and the data pairs 12 µm, and with the one start of every deck the delay deck of bench `blocks` finds its operating point with them at the three corners, the four crossings and both crossings at 1.26 V (see "One start for every deck"). Bench `divider` now takes its least input at 0.2 V a side and meets `divider_range` at every corner and crossing, at worst 0.047 cycles (fast process, 125 C, 1.26 V, 5.4 GHz), and at the slow corner also at 0.15 V (0.0103 cycles, Loop runs, "Divide-by-2 at 0.2 V a side").
- Below 0.2 V a side the chain still miscounts at 5.4 GHz with fast transistors at 125 C (counts of 16 to 34 a period at 0.15 to 0.18 V) and stops with slow transistors and low R and C (0.15 and 0.16 V), where the tank swings at least 0.35 V a side. Near each crossing of a small, slow clock both clock devices conduct and the latch pair decides. The slow corner is the only condition at which bench `osc` gives a band under 0.2 V a side (band 15, 0.168 V), and there the chain divides at 0.15 V. The threshold-replica common mode above is the next step if the least input must fall further at the hot, fast end.
- Bench `divider` first counted each range point from the third output rise. At slow transistors with low R and C the period from rise 3 to rise 4 read 28.67, 30.99 or 12.8 input cycles at several points, while every later period read 29.96 to 30.00. The chain's supply ramp lifts `vbn` by about 15 mV (0.484 to 0.501 V), which takes some 30 ns to decay on the 5 pF rail, and at that slow point the chain had not settled by rise 3 (8.3 ns). The range points now count rises 5 to 9, 270 input cycles a point against 240.
- The bench's node set on `vbn` and `vbg` was a leftover start aid. The deck finds its operating point without it at all nine conditions, so it was removed.

## Phase detector (`pfd`)

- A plain NAND, delay and NOR reset gave 464 ps pulses at zero phase error, because the kit flip-flop takes about 240 ps from reset to output while its clock is high. A C-element now resets both flip-flops and holds the reset until both have cleared, and a copy of it delayed by three inverters ends the outputs, which gives 164 ps at tt.
- The first lock-hit sampling delay gave thresholds of 210 ps (reference leading) and 170 ps (divider leading) at tt. A shorter delay chain gives 160 and 130 ps.
- With a 30 µm guard resistor the guard took 1.6 ns to force the pump off at tt. A 14 µm resistor gives 1.26 ns.
- The pulse width at zero error tracks gate delay, so it is 220 ps at the slow corner and 112 ps at the fast one against the plan's 150 to 200 ps. Still open, with the pump's dead zone at the fast corner not yet measured.

## Oscillator (`coil`, `tank`, `vco`)

- The core did not start at w=160u and 3 mA a side, because the kit's device gives only gm/Id ≈ 10 there (28 mS). The core devices are now w=400u (40 mS at 3 mA).
- One wide varactor with many fingers (ng = 50 to 90) under `rfmode=1` had a Q near 1.7 at 6 GHz and stopped start-up at low Vctrl. The varactors are now single 2 µm fingers repeated with `m`, for a Q of 25 to 70.
- rppd bias resistors on the bank's off nodes loaded the tank. Long PMOS pull-ups and small NMOS pull-downs replace them.
- Band 15 did not start at the slow corner with 8 to 16 µm switches per unit, because of switch loss and the coil's Q falling with frequency. The switches are now 48 µm and the tails 4.5 mA a side, which puts the oscillator at about 10.9 mW against a plan of 7.2 mW.
- The large swing flattened the varactor's gain, so bands spanned only 80 to 90 MHz with m=32. The varactors are now m=48 with the Cc/Ce divider and bank re-sized.
- Still open: the bench measures frequency 2.5 ns after the start while the gate-bias RC (about 8 ns) still settles, so a band can read up to about 10 MHz high. The top bands swing 1.5 to 1.6 V peak-to-peak on each tank node, so the drain peaks near 2.0 V, and the stress of the 1.2 V devices was not checked. Superseded for the stress: bench `osc` now prints the largest device voltages, and with the bank's off cells held at half the supply they are within the kit's ratings at every corner (section "Tank settled for stress, and the drawn tank in the loop").
- The slow-corner runt above came from the kill devices. They were driven by latches with the same 0.4 V swing as the rest of the synchroniser, so their off level sat above threshold at 125 C, the leak weakened the ring and the last `b` half cycle sagged through zero. A wide-swing drive latch (about 0.85 V) for the two kill drivers fixed it: 42.6% at slow.
- Raising the clock devices' DC level to add ring current made the slow corner worse (14%), because the sinusoidally driven devices then conduct in both phases and track overlaps hold. A lower level stopped the ring. The DC level has a narrow window and is not the lever.
- Still open: under mismatch at tt, 2 of 10 samples emit a short pulse (10.6% and 12.9%) when the gate opens, only for writes at one phase of the clock.
- The mismatch runt comes from the enable synchroniser. Its latches have their sources on VSS and a sine clock, so both clock devices conduct around the clock crossing, and an `en` edge that arrives there keeps steering the first latch for half its hold phase. That latch ends near zero, the next two follow the small level instead of resolving it, and the kill device is left half on while the ring tracks, which gives a 17 to 28 ps pulse. A tail device under the clock pair had no headroom (the tail node sat at 0.09 V), and a stronger hold side moved the aperture to the `en` falling edge at half rate (15.9% at tt). Both were reverted. Still open.
- The planted select-phase fault (`tests/faults/select_phase.patch`, the last rate-select latch on the wrong clock phase) is not caught: 44.3% at tt. The buffer bench never changes `half` while the gate is open, and `en` reaches the ring a cycle after the select, so the swapped latch only makes the select earlier.

### Recorded attempts on `runt_free_mismatch`

Bench `buffer` at tt with the 10 mismatch samples, schematic. Each attempt also ran tt without mismatch and, where noted, slow.

| Attempt | Change | Worst sample | Nominal tt | Slow |
|---|---|---|---|---|
| 1 | wide-swing drive latch for the kill drivers (kept) | 10.6% (2 of 10 under 40%) | 44.8% | 42.6% |
| 2 | the same design on the 416 ns bench (adds `en` rising 20 ns after a gated rate change) | 8.3% (samples 1 and 6) | 44.8% | 42.6% |
| 3 | tail device from `vbn` under the clock pair of the synchroniser and drive latches | not run, swings collapsed in the debug deck | | |
| 4 | synchroniser hold side doubled | 45.7% on sample 1 (debug deck) | 15.95% | 43.3% |

## Charge pump, static offset

- Closed around the transistor detector at tt with behavioural oscillator and divider, the loop settled to a steady offset of about 52 ps with the divider late. Driven by the real detector, the UP switch gate fell only to 0.31 V (about 15 fF on each pin and a weak NAND driving a 48 µm switch), so the UP charge collected on the shared source node and went to the dump node: -72 fC a cycle at trim 15. A small input gate on each pin and two inverters to each switch gate brought it to -13 fC.
- The DN pair at turn-on and the UP pair at turn-off were both open for about 8 ps, so the shared nodes moved and their charge ended in the dump node. The last driver stages are now skewed so that each pair connects before it disconnects (-7.6 fC).
- The old pulse-pair test drove the pins from 250 Ω with 50 ps edges and hid all this. The bench now drives them from inverters like the detector's output stage and prints `offset_ps`, the net charge of an equal 160 ps pulse pair over the pump current.
- Still open: each half of the dump buffer is a unity-gain five-transistor OTA, which cannot supply the off-state current imbalance without error, so the dump node sits +9, -7 and -25 mV from Vout at 0.35, 0.575 and 0.80 V (tt). Through charge sharing this leaves `offset_ps` at -26.4 ps at tt, -1.9 at slow and +21.7 at fast. A two-stage buffer holding the dump node within 1 mV is the next step.

## Divider chain with the bias block

- With the real `bias` block the tails carry 16.6 µA a unit at the slow corner instead of 20 µA, and the chain stopped after its first edge: the divide-by-2 output swung only ±0.16 V differential, too little to clock the first 2/3 cell. The divide-by-2 tails went from 1 mA to 1.5 mA with the 450 Ω loads kept, because a lower load (340 Ω) dropped the latch gain below one and left the ring at its balanced point.
- At the slow corner the first 2/3 cell then swallowed twice at 5.4 GHz and failed at 6.6 GHz, because its high input stood only 0.18 V over `vref` and the AND latches steered weakly. The 2/3 tails went from 360 to 440 µA and `vref` moved to 0.23 V below VDD. Cutting the 2/3 loads to 1.2 kΩ instead stuck the second cell.
- The divider bench now takes `vbn` from the `bias` block, because its ideal 20 µA had hidden the failure.
- Still open: at the crossing of fast process, 125 C and 1.14 V the divide-by-2 stays at its balanced point at every frequency and amplitude. No longer seen with the 16 µm latch pairs, which divide there at every point of bench `divider`'s range (see "Divider chain").

## Closed loop (`pll_core`, benches `loop` and `loop-two-run`)

- The oscillator models did not load, because the environment sets `PDK` to another kit and the kit's start-up file then found nothing. The loop scripts force `PDK=ihp-sg13g2` on every ngspice call.
- A script stopped without a message, because `grep` found no match under `pipefail`: ngspice prints exponents with a capital E. The patterns are case-blind now.
- The measurement refused the last reference edge, because the data ended exactly half a period after it. The run ends 1 ns later.
- The window for the divider edges in the first pass (6 ns) could hold only one edge. It is 10.5 ns, from 18 ns.
- Editing a loop script while a run was live broke the run, because bash reads a script as it goes. Each script now sits in one function that is called on its last line, so bash has read it all before a run starts.
- With a Vctrl preset 18 mV from lock and the first-cut pump, the whole loop at tt ended at 44.3 ps, still falling. The presets now come from the oscillator bench at each corner with the band centred in the pump's window, and the pump drivers were rebuilt (see the pump's notes): 22.7 ps at tt.
- The behavioural phase integrator of the two-run form had no operating point when the preset frequency was not exactly 6 GHz. It starts from an initial condition.
- Still open: Vctrl carries about 85 mV peak-to-peak at 12 GHz from the varactor channels, which sit on Vctrl with only C3 and R3 behind them.
- The two tied five-transistor OTAs of the first dump buffer had little gain, pulled against each other and saw unequal Vds in their mirrors, so the dump node sat up to 25 mV from Vout. The buffer is now two symmetric OTAs (NMOS and PMOS input) summing into one high-impedance node, every mirror a cascoded pump unit with its diode taken from the cascode drain, and a common-source output stage with a Miller capacitor and a nulling resistor. It holds the dump node within 0.6 mV of Vout from 0.35 to 0.80 V at every corner, for 0.21 mA more.
- The first version of that buffer still rang (70% overshoot with a 0.94 pF Miller capacitor and a 120 µA output stage). 1.35 pF, 160 µA and the nulling resistor bring it to 11% at worst.
- With the dump node held, the offset still rises with Vout, which the old buffer's error had hidden. Retuning two driver pull devices (`XGBbp` 5u, `XGDbn` 1u) gives `offset_ps` of 7.5 ps at tt and 3.2 ps at slow. Still open: at fast, trim 0 and Vout 0.80 V the offset is +23.4 ps (the other five fast points are within 6.3 ps).

## Loop model (`model/`)

- The first cold start on the model stalled in the bias wait, because LOR never fell. The watchdog then stepped a 2-bit code on every reference edge, rising and falling, so the code came round once a watchdog period and two samples a period apart matched whenever four reference edges fell between them (always in lock, and about three times in four at the parked frequency). With a code that repeats every 8 edges, as the logic now has, the model locks at 195 and 205 MHz.
- The Verilated logic starts with every flop at zero, so a reset net made by a flop (the output of a reset synchroniser) is already low and never falls. Such flops take their reset value on their first clock edge with the reset low, not at once. The model therefore pulses `rst_n` at time 0 and the cold start resets again with the reference running, which is also what the chip sees.
- The step response file first began with a comment line, which the loop bench's reader refuses as a line that is not `cycle value`. The file now holds bare `cycle error_ps` lines from cycle 0.

## Start-up and calibration logic (`rtl/`)

- The watchdog first sampled a 2-bit Gray code stepped by both reference edges. Four edges come in each watchdog period, so the code came back to the same value at every sample and `lor` never fell. The code is now 3 bits (a 2-bit Johnson count of rising edges and a toggle of falling edges), which repeats only every 8 edges.
- The model starts every flop at zero. With active-low internal resets the reset synchronisers' outputs were already low, so no flop saw a reset edge, and `lor` read low at power-up. The internal resets are active high now, so the first fall of `rst_n` gives them an edge. The model's own power-up pulse drives `rst_n` low from zero, which is no edge at all, so the logic bench gives a reset pulse of its own.
- Case `reset_search` found a code that moved one cycle after the reset, with the gate already closed. The registers had an asynchronous reset, so CTRL's enable bit fell between clock edges and reached the sequencer's next-state logic. Registers, synchronisers and the lock detector are now reset on the logic clock, and only the pin flops that must act at once keep an asynchronous reset.
- The first case with a loop that never locks used 2 ns of divider jitter. The divider's edges then crossed each other, the watchdog saw a period without a reference edge, and the resulting cold start reset the count of time-outs, so three searches ran before `cal_fail`. The case now uses 0.5 ns, which is past the lock hit's threshold and leaves the divider's edges in order.
- The bandwidth sweep first read TRIMTAB from a freshly built logic with no clock. The table's flops then held their zero start value, and every band was judged at trim 0 (2.68 to 3.51 MHz on the hand-made file instead of 5.02 to 6.46 MHz). The model now pulses reset with the reference running before it reads the table, and a test holds the read-back against the table file.
- **A stopped divider hung the sequencer.** If the divide-by-2 stops while locked, the watchdog, clocked from the divider, freezes `lor` low, and the output gate cannot close because the buffer resolves `en` on divider clocks, so `gate_ok` never comes. The sequencer then waited in its trial state for ever with the output open, no `cal_fail` and no loss-of-reference flag. Every wait on the divider domain is now bounded. From the trial band to tracking, the low three bits of the divider count must change within 16 cycles, the gate-closed acknowledge gets 32 cycles after `out_en` falls, and `lor` gets 128 cycles after `en` rises in BIAS. A bound that runs out while enabled sends the sequencer to FAIL with `cal_fail` and FAULT bit 0 and drops `en` in the same cycle, so the buffer's static kill ends the output and reports the gate closed (Start-up and calibration logic, "Stopped divider"). The logic before the change fails all four of the bench's new divider-stop cases.
- In the first build of the stop in TRACK, `cal_fail` and FAIL came one cycle before `out_en` fell, because the output control's `allow` follows the state flop. `allow` now also needs `~halt`, so both move on the same edge.
- The first divider watch kept all 10 bits of the last count, 22 flops and 0.33 mW more in bench `flow` (4.09 against 3.76 mW). The divider gives at most three edges a logic cycle (220 MHz against 97.5 MHz), so the low three bits show every change, and the bounds now cost 15 flops and 0.24 mW.

## Noise decks of bench `blocks`

- The first charge kicks were PULSE sources with a pulse width of 0. ngspice takes a zero width as the default, the stop time, so each "kick" was a 1 mA step held until the next one, and the phase drifted for nanoseconds after it. Charge integrated over the source showed 100 fC where 1 fC was meant. The kicks now have 1 fs of width, and their charge was checked the same way (1.001 and 2.002 fC).
- Before that was found, the drift was taken for slow paths through Vctrl and `vbg`, and the deck held both stiff. With real 1 fC kicks the phase settles within two cycles with R3, C3 and a free `vbg`, so the holds were taken out again.
- A `.noise` pass run after the `dc` sweeps that find the threshold left no spectrum and no message. `destroy all` before the noise pass cures it.
- Vectors made by `let` after the first analysis live in that analysis's plot and are gone after the next one, so a failure count kept that way read zero. The decks count failures in a `set` variable.
- Two measured entries lie outside the parameter file's ranges (`noise_cp_flicker_a2` 2.38e-15 against 1e-15, `noise_bias_vco_f3_rad2hz2` 5.3e8 against 1e6), so the model refuses the file until those ranges are widened. Nothing is clamped.

## Vctrl monitor taps (`vmon`, bench `drift`)

- The first tap generator drew no current, so both taps sat at VDD. The second device of the amplifier's stacked tail had its gate on the first device's drain, which left the tail off. The first temperature sweep showed it, and the tail is now two stacked copies of the PMOS bias diode.
- With l=4u NMOS loads the half-Vbe amplifier had 13 mV of systematic offset, because its output rests 0.4 V above its diode side. The loads are now l=10u. The offset is 3 to 9 mV over temperature and within 1 mV of that at every process corner, so the resistor ratios take it up.
- Bench `vmon` read 374 mV of hysteresis on `vhi` at tt and -40 C. With the bias enabled at 100 ns, `vhi` starts high, and the first fall that the measure found was the start-up, not the trip. The trip points are now read after 1 us.
- The taps were first cut for a drop that shrinks by 0.57 mV/K, the figure estimated in the plan. With the oscillator's tails on the bias block, the drift bench measured the 6 GHz points rising by 39 to 47 mV (slow), 56 to 60 mV (tt) and 72 to 74 mV (fast) from -40 to 125 C. A drop slope of 0.37 mV/K left the fast corner 6 mV short on its low edge at 1.14 V, so R_a and R_c were cut again for 0.44 mV/K on the high tap.
- The 6 mV shortfall above is an estimate, not a drift bench run: the low trip point of bench `vmon` at fast process, 125 C and 1.14 V (0.418 V) less the 74 mV that the fast corner's bands rise. The drift bench was run at that crossing only with the recut taps (see the run record).

## Bench `blocks`

- The first filter deck fitted R1, C1, C2, R3 and C3 to the pump node with the pump in hiz and the monitor and the oscillator's varactors on Vctrl, and read R3 as 6.45 kΩ where `lpf` alone gives 4.97 kΩ (tt). The pump's output in hiz and the monitor's input have a conductance that turns negative above a few MHz (-16 µS and -0.5 µS at 60 MHz), which a five-element fit cannot hold. The deck now fits `lpf` alone and adds the pump's output capacitance (0.16 pF) and the Vctrl load (0.59 pF), each measured from its own source at 3 MHz. Each group of instances has its own bias block and control nodes, because one shared 100 Ω control node carried the load's AC source into the pump.
- The first detector deck walked the phase error through 31 cycles with a 1 ps maximum step and was on course for about 700 CPU seconds at tt. A PWL divider now places eleven edges from -30 to +30 ps, with a 10 ps maximum step (60 to 76 CPU seconds). Its first run read every error 9 ps late, from a 10 fF load on the divider clock that the reference clock did not have; both clocks now leave identical buffers with identical loads.
- Reading the pump currents from a copy of bench `cp` cost over 300 CPU seconds at tt, most of it in transients the model does not use. A deck of 32 operating points gives the 16 UP and DN currents, first in 42 seconds, then in 17 once the sources were altered between points instead of re-parsing the deck.
- The delay deck on the whole `pll_core` needed 218 CPU seconds for 17 ns at tt, and then, like a deck with the oscillator and the divider chain alone, found no operating point: Newton's steps ran the bias block's pnp (`xbias.xqa`) to NaN, and the committed divider bench fails the same way at tt. Node sets on `vbn`, `vbg` and the 2/3 cells' outputs and modulus nodes cure it; either set alone does not. The deck now drives the chain from a tank stand-in at the oscillator's swing and runs 13 ns (54 CPU seconds at 17 ns).
- Still open: the whole bench needs about 1530 CPU seconds at tt against the 12 minutes it should stay under. Of that, the copies of benches `osc` (640 s) and `pfd` (334 s) and the noise decks (179 s) are other benches' decks run as they are; the gate deck on `pll_core` took 185 s for 12 ns, and the acknowledge measure now in work runs it for 32 ns.
- Open: the trim rule (each band's trim from its gain at its 6 GHz point) fails on the oscillator curves of bench `blocks` at tt. The gain of a band rises and falls along its curve (band 9: 378, 450 and 323 MHz/V over the three chords), and bands 7 to 9 reach 6 GHz only above 0.80 V, so the rule reads the falling gain of their top chord, gives them trims of 11 to 15, and they lock near 5.85 GHz around 0.6 V where the gain is near 450 MHz/V. The model then gives up to 8.1 MHz of bandwidth. Taking the gain at the band's lock points in range, for example their geometric mean over 5.85 to 6.15 GHz inside the pump's window, is the change to try, and it belongs with the trim table's owners.
- At slow the band search measured six periods in a window that holds under six at 5.4 GHz, so one search run found no seventh crossing and the script stopped with `isf_failures` 1. The search now takes five periods in a longer window, and the pushing runs a longer window too.
- With 1 fC kicks the shift of one kick is about 25 fs, and single kicks scattered enough that the 2 fC kicks read 16% more phase per charge than the 1 fC ones in one run at tt. Kicks of 2 and 4 fC (still under 6 mrad) read within 8% at every corner. At tt the kick that lands near phase π reads low in every run.
- The parameter file's ranges were widened afterwards (pump flicker to 1e-12 A², oscillator f3 to 1e10 rad²Hz²), and every entry of the three corners fits them.
- The drift bench first stopped at slow process and 1.26 V on a run that had completed. Its log check matched any line with "failed", and ngspice had printed "Dynamic gmin stepping failed" on its way to an operating point it then found. The check now looks only for error lines and failed measures, and every figure must still be present and a number.

## Bias reference, pump trim and oscillator tail (`bias`, `cp`, `vco`, benches `bias`, `cp`, `osc`)

- The first Banba amplifier (NMOS pair w=2u l=2u, loads w=2u l=2u) left 10 to 13 mV between the two diode nodes and let the current sag 7% at 125 C, because its gain was only about 12: the pair's tail lost saturation at the low input level and the load diode rested 0.16 V from the mirror gate. A w=8u l=1u pair and loads made of the reference's own PMOS unit, so that the diode side rests at the mirror gate, bring the offset under 2 mV and the current within 1.3% of its 27 C value over -40 to 125 C.
- With the reference sized for 20 uA a unit at 0.6 V (the meaning of `vbn` to the dividers and the buffer), the pump's trim 0 read 244 uA at tt instead of 260 uA, because the pump's copy device runs at Vds = vbn (0.45 V), where a unit carries 18.8 uA. The pump now has 14 base units, which gives 262 to 404 uA at tt in steps of about 9.4 uA.
- A 5 pF wire load named `XLBN` in the oscillator bench collided with the buffer's output load of the same name, and ngspice stopped. Renamed.
- With the filter's C3 on Vctrl, plain trap stopped with a too-small step at Vctrl (4e-24 s, at 79 ps) in several runs at 0.35 V at the fast corner. Trap with xmu = 0.49 ran, but its damping lowered the swing by 2% and raised the gain at 6 GHz by 3 to 6% at tt, so it was dropped. Repeating a stopped run with reltol = 1e-4 gave figures, but sign-off still reads the aborted run in the log and the rows were not measured. A charge tolerance of 1e-16 (`chgtol`) still stopped in five runs at fast. At 1e-18 every run at every corner and crossing completes, and the tt figures move by under 0.01% against plain trap.
- The ten-cycle run of bench `loop` at tt found no initial operating point with the new `bias` (gmin and source stepping failed, then "timestep too small" at Vctrl), while the settling run beside it completed. The same deck converges without its `.ic` on the filter nodes, and the earlier `bias` block fails it too at slow and fast once the present pump and oscillator cells and the tt presets are in it. Lengthening the new start-up detector from 1 to 1.1 um makes tt pass and fast fail, and eight other small changes to the two start-up circuits fail at tt, so the operating point of that deck, with the filter nodes and the tank held by `.ic` across the coil, is fragile and the block change only moved it. No change was kept in the block. Still open: the deck needs a start that does not hang on gmin stepping, for example nodesets from the bias bench's operating point or a first operating point without the `.ic`.

## Output buffer synchronisers on divider clocks (`outbuf`, bench `buffer`)

- The chain and the new buffer together in one deck ran at about 6.4 CPU s a simulated ns, because the kit flip-flops (34 devices each) outnumber every other device. The bench now drives the divider clocks from stand-ins that carry the chain's own edge times, measured by hand runs of the chain with the bias block at tt, slow and fast, and the flip-flops were cut from eleven to nine (three for the kill, three for `en`, two for `half`, one for the acknowledge).
- ngspice pastes a `{...}` expression into a B-source as text, so `time - {treset-10n}` became `time - treset - 10n` and the reset block of the bench never wrote. The expression is bracketed now.
- With the bias enable falling while the gate was open (the bench's reset case), the first static kill device (4 µm beside the 10 µm data device of ring latch `a`) took less than half of the track current, because the data device's gate is also near VDD. The ring kept running for up to 0.9 ns and, as the bias collapsed, the output crossed zero with 54 ps and 16 to 37 ps pulses (19.9% in mismatch sample 1, 7.8% in sample 4, 11.1% in one nominal run at tt). The kill device is now 15 µm, three times the data device, like the `k` device beside it.
- Feeding the clock diode from VDD instead of a mirror of `vbn` kept the tank-clocked core alive while the bias collapsed, but it also ran the core at power-up before the divider-clocked stages had current, and the output sent a 225 mV pulse 12 ns after the kill released (power-up run, tt). Reverted.
- Moving the whole tank-clocked core (synchroniser, kill driver and ring latches, output mux) onto `vbn` tails with clock pairs on a 0.8 VDD common mode, as in `div2_cml`, did not work as built: the half-rate output swing fell to 44 mVpp at tt and 12 mVpp at slow (hand runs of the bench). Reverted without finding the cause.
- With the static kill on both tails of both ring latches (the first version), slow with the tank at 0.3 V a side gave 31 to 38% half-rate pulses just before the gate closed (`min_pulse_pct` 31.1, hand run). With the kill on the track side of `a` alone, slow gives 41.8%.
- Still open: at slow with the tank at 0.3 V a side the sine-clocked core is starved. The half-rate output swings 159 mVpp and the full-rate 273 mVpp, against 515 and 444 mVpp at 0.8 V a side (`swing_min_mvpp` 159, row `output_swing` unmet). The core's current comes from the tank's swing on clock devices whose sources sit on VSS, so it needs a clock limiter or tails that hold the current; the attempt with tails above did not work as built.

### Recorded attempts on `runt_free_mismatch`, divider-clocked synchronisers

Bench `buffer` as it now stands (tank at 0.3 and 0.8 V a side, twelve write phases, power-up and reset), schematic, `signoff sim` at tt. "Writes" is `min_pulse_pct` up to the moment the bias enable falls, taken with `tsmeasure pulses --to` from the same waveform.

| Attempt | Change | Worst sample | Writes, worst sample | Nominal tt |
|---|---|---|---|---|
| 5 | `en` and `half` resolved in kit flip-flops on `d8` and retimed on `d4`, `d2` and the tank; 4 µm static kill | 7.8% (sample 4) and 19.9% (sample 1), both after the bias enable fell; samples 2, 3 and 5 at 43.7 to 44.2%; samples 6 to 10 not run | 43.7% (samples 1 to 5) | 44.3% |
| 6 | clock diode fed from VDD | 4.6% (sample 1), after the bias enable fell | not taken | 44.2%, with a 225 mV pulse at power-up |
| 7 | clock diode from `vbn` again, 15 µm static kill (this design) | 43.7% (sample 2) and 44.1% (sample 1); samples 3 to 10 not run for want of time | 43.7% | 44.3%; slow 41.8% |
- Still open: at fast the final design gives runts within the write blocks at 0.3 V a side (bench `buffer`, `signoff sim`, schematic): 19.9% as the gate closes at full rate (26.14 ns), 32.9% at 69.8 ns, and 34 to 39% half-rate pulses as the gate opens or closes (13.5, 34.8 and 56.1 ns). `runt_free` is therefore missed at fast (19.9%). Neither tt nor slow shows these, and the cause has not been looked at yet. Superseded: the first tank latches of `en` and `half` closed on a half-way level and now open in the following clock-low half, and `runt_free` reads 42.4% at fast (section "Output buffer at the oscillator's real swing", attempt swing 2).

## Integration of the Banba bias, the retimed buffer and the loop model

- With the Banba `bias` block, the divider bench found no operating point at tt (gmin and source stepping fail in the regenerative 2/3 cells and the reference), and nodesets on the cells' states or KLU fixed one corner while breaking another. The chain's supply now rises over the first nanosecond while the bias block is up from the start, so the operating point is a trivial one, and the chain divides at tt, slow and fast (range_error 0.013, 0.013 and 0.017 cycles by hand).
- The ten-cycle deck of the loop bench found no operating point at tt with the filter held at the lock point. A 20 ps probe of the deck now tries the default solver, a larger gmin, KLU with it and KLU alone, in that order, and the first that finds the point runs; the 2/3 cells start from one of their states. At tt the default setting finds it.
- With the retimed `outbuf` on the tank, one 5 ns run of the oscillator bench took 35 to 50 CPU seconds against about 6 before, so the bench, which runs 74 of them and runs inside benches `blocks`, `loop` and `drift` too, would have taken hours of CI. The oscillator bench and the noise decks now load the tank with an estimated 67 fF a side for the buffer's AC-coupled clock inputs, which puts band 0 at 0.5 V within 5 MHz of the real buffer at tt (40 fF gave 56 MHz high, 80 fF 58 MHz low). The loop benches keep the real buffer.
- The pump's 14 fixed units with the measured filter (C3 0.97 pF with the varactors) put every band from 6 to 15 at trim 0 and still above 4.24 MHz at tt, so the table could not centre the bandwidth. The pump has 10 fixed units now (about 188 to 329 uA at tt).
- The first trim rule took each band's gain at its 6 GHz point, which lies above 0.80 V for bands 7 to 9 at tt, so those bands were trimmed for a gain they never have where they lock (3.06 to 7.89 MHz on the tt file). The table now sets each band's bandwidth nearest 4.24 MHz where it locks in the middle of the monitor's window, and the rows are taken where calibration leaves the loop.
- The loop bench's divider fit found no operating point at fast with the Banba `bias` block (the same failure as the divider bench). It takes the same probe of solver settings as the ten-cycle deck.

## Model against the transistor loop

The model's phase step differed from the two-run bench's settling run by 42.5% of the step at slow. Three separate causes were found in the waveforms, each with its own fix.

- **Detector and pump gain.** Near lock both detector pulses last about the reset width (164 ps at tt, 220 ps at slow), while the detector's outputs take 110 ps (tt) to 160 ps (slow) to rise from 10 to 90%, so neither pulse is fully formed at the pump's switches. The detector deck at tt, run with its internal nodes saved (`build/h-model/det-tt`, schematic), shows the pulse-width difference at the detector's pins moving 1.43 ps for each ps of error over ±30 ps, 1.66 ps at the pump's switch gates, and the net charge 1.7 to 2.0 times what the 263 µA DC current of trim 8 gives. In the slow settling run the width difference at the detector's pins moves 1.2 to 1.5 ps for each ps of error between 100 and 6 ps. The model used the DC current for every ps of error. Fix: the detector deck now measures the net charge per cycle from -100 to +100 ps, and the model gives each cycle that charge (the detector curve, `pfd_error_ps` and `pfd_charge_ps`). Its slope at zero error, 2.18 at tt and 2.17 at slow, is now the linear loop's gain too, which puts the model's bandwidth at 7.5 to 8.7 MHz and its peaking at 2.3 to 3.2 dB (tt and slow). The design, not the model, has to change for those rows: a reset long enough for both pulses to form fully, or a pump range about half as large.
- **Static offset, an artefact of the two-run bench.** The settling run's behavioural divide-by-30 drives `div_clk` from a tanh source through 100 Ω, with a 10 to 90% rise of 35 ps, while `refbuf` gives `ref_clk` 118 ps at slow (80 ps at tt). The detector's input buffer is slower on the slower edge, so in the slow settling run `ref_clk` to UP takes 775.7 ps and `div_clk` to DN 751.5 ps, and the loop settles where the pulses balance at the detector's outputs: +25.9 ps between the VDD/2 crossings (+13 ps at tt, where the two delays differ by 7 ps). In the ten cycles on transistors the real chain's `div_clk` rises in 100 ps at slow (68 ps at tt), and the two delays are 774.7 and 776.4 ps (547.9 and 550.8 ps at tt). With the behavioural divider driving `div_clk` through the chain's own output cell (a kit `sg13g2_buf_2` with 5 fF, as in `div23_cmos`), its edge is 98 ps at slow and 67 ps at tt, the two delays agree within 0.4 ps, and 100-cycle settling runs end at +1.7 ps (slow) and -1.3 ps (tt) (`build/h-model/tw-slow-buf`, `tw-tt-buf`, schematic). The detector deck drives both inputs through `refbuf`, so it already sees edges like the real chain's, and the model keeps its small offset. The bench's divider needs the change above.
- **Oscillator gain.** The model's curves from the oscillator bench (estimated 67 fF buffer load, frequency from 2.5 ns) put 6 GHz at 0.655 V in band 6 at tt and 0.650 V in band 3 at slow, with 282 and 281 MHz/V there. The two-run bench's fit of the same bands with the real output buffer, taken over 8 to 12 ns, puts it at 0.517 and 0.417 V, with 360 and 387 MHz/V, and the ten cycles on transistors hold lock at the fitted point (count error 0, Vctrl 0.41 to 0.43 V at slow). The model's loop gain is therefore 0.78 (tt) and 0.73 (slow) of the transistor loop's from the oscillator alone. This is for the oscillator bench to settle; the model takes its curves as they come.

### Recorded attempts on `model_agreement`

Every figure is the model's phase step (`tsmodel step --vctrl lock`, band 6 trim 9 at tt, band 3 trim 12 at slow) against a 100-cycle settling run on schematics, compared over 99 cycles with `tsmeasure compare`; the worst cycle is in brackets. "Bench as it stands" is the slow settling run of the sign-off tree (`build/integ/tw-slow`); "divider through its output cell" are the runs `build/h-model/tw-slow-buf` and `tw-tt-buf` above. The parameter files are those of the stopped sign-off run, with the detector deck's entries of this tree where the attempt uses them.

| Attempt | Model | Bench as it stands, slow | Divider through its output cell, slow | Same, tt |
|---|---|---|---|---|
| 1 | DC pump currents, offset from the old detector deck | 42.5% (35) | 52.1% (14) | 32.9% (15) |
| 2 | detector curve and offset from the new detector deck (this model) | 41.7% (29) | 28.8% (13) | 13.1% (13) |
| 3 | as 2, with the loop band's curve replaced by the two-run bench's oscillator fit | 35.3% (23) | 7.5% (10) | 6.4% (19) |

Attempt 3 is not a change to the model: it shows what is left once the oscillator bench agrees with the loop's oscillator. The row is met at tt once the bench's divider has its output cell, and at slow only when the oscillator bench's curves are right as well. On the ten-cycle settling run at tt of the bench as it stands (`build/integ/loop-tt10c`), attempt 1 gives 15.3% and attempt 2 5.5% over 9 cycles.

The +13 ps settled offset at tt quoted above is from the 100-cycle tt run of the pump before its base change (`build/bias/loop-tt`), because the ten-cycle tt run on this pump does not settle. In the ten cycles on transistors at slow, Vctrl runs from 0.40 to 0.43 V, and the model's gain at its own 6 GHz points is about 280 MHz/V in both bands.

At fast the two-run bench with the divider through its output cell (a copy of its script with that change alone, `build/h-model/tworun/fast`, schematic) settles from 99.5 ps to -1.8 ps over 100 cycles, and the model differs from it by 27.4% of the step (cycle 14) with the DC currents and by 5.8% (cycle 23) with the detector curve. There the oscillator bench's gain at the model's lock point (0.619 V) is close to the fit's 359 MHz/V at 0.557 V. The same copy's ten cycles on transistors found no operating point with any of the four solver settings, as the bench's own run at fast did before.

## Output buffer at the oscillator's real swing

The two rows the buffer missed with the tank at 0.3 V a side (`runt_free` at fast, `output_swing` at slow) had three separate causes. We found them with a short copy of bench `buffer` in `build/h-buf` that runs only the main run up to 28 ns (write blocks 0 and 1, half and full rate at 0.3 V a side) and saves the inner nodes of the buffer. Figures from that deck are marked "short deck" below. The swing there is taken over 14.5 to 15.5 ns (half rate) and 25 to 26 ns (full rate), which is later than the bench's window, and the least pulse is read from the waveform by the rule of `min_pulse_pct`. Everything is from the schematic.

- Runts at fast. The flops on the divide-by-2 output (`XE5`, `XH5`) take 200 to 300 ps to swing, and their data crossed zero 150 to 165 ps after a falling tank crossing, right at the end of the clock-high half cycle in which the first tank latch (`XE6`, `XH6`) was open. That latch closed on a half-way level at every corner (`e6` stalled near 0.1 V at tt and 0.05 V at slow). At fast the chain carried it on, so the kill driver's output `es` took about 250 ps to fall, ring latch `a` was only half killed in one clock-low half and sat near 0.1 V for the next, and the mux showed it as the 33 ps pulse (short deck, fast). The same happened as the gate opened. The first tank latches now open in the clock-low half that follows.
- Swing at slow, half rate. At 125 C the ring did not regenerate. `a` and `b` swung only ±0.1 V as a small linear oscillation, because the 500 Ω loads left each latch with a loop gain near one there. With 620 Ω loads the ring swings ±0.35 V at slow (short deck).
- Swing at slow, full rate. The 6 µm steering devices of the mux needed about 0.9 V of gate drive at 125 C, which pulled `ma` and `mb` down to 0.15 V at the clock peak and left the 10 µm clock devices in triode. Wider steering devices (8 µm) and clock devices (14 µm) fix it. Ring latch `b` also sits only half way down at full rate, because its kill device fights `a` high, and the mux then steers the clock-low half less fully than the clock-high half. That narrows the negative half cycles to about 42% at slow, and it got worse (39 to 40%) as the mux current rose. Ring latch `b` is now its own cell with a 24 µm kill device (about five times the data device) and without the static kill device, whose gate was tied to VSS.
- Runt at slow as the gate closes at full rate. With 620 Ω loads the hold pair of ring latch `a` held `a` at +0.15 V for a whole cycle against its kill, while `en` was still resolving in the single plain latch before the kill driver: at 125 C the divide-by-2 flop's data is still only half way at the end of the clock-low half in which that latch is open. Three plain latches before the kill driver let `en` settle fully (17.3% before, no pulse under 42% after, short deck, slow). This moves the gate by one tank cycle, and `ack_margin_ns` falls by about 0.17 ns.

### Recorded attempts on `runt_free` at fast and `output_swing` at slow

Bench `buffer` run with `signoff sim` (`--samples 0` for the corner runs), schematic. The CPU seconds are read from `ps` on single-thread runs sharing the machine with a sign-off run.

| Attempt | Change | Corner | `min_pulse_pct` | `swing_min_mvpp` | Other rows | CPU s |
|---|---|---|---|---|---|---|
| runt 1 | first tank latches of `en` and `half` opened in the clock-low half (`XE6` and `XH6` moved, `XE7` dropped) | fast | 44.7 | 579 | ack 0.73 ns, kill 0.20 ns, power-up 0.95 mV, 7.63 mA | about 925 |
| swing 1 | runt 1, with 620 Ω ring loads, mux steering devices 8 µm and clock devices 14 µm, ring latch `b` with a 24 µm kill device and no static kill | slow | 14.5 (gate closing at full rate, 0.3 and 0.8 V a side) | 419 | ack 0.82 ns, kill 0.54 ns, power-up 0.35 mV, 5.49 mA | 826 |
| | the same | tt | 42.5 | 626 | ack 0.83 ns, kill 0.53 ns, power-up 0.89 mV, 6.85 mA | 867 |
| | the same | fast | 42.2 | 770 | ack 0.73 ns, kill 0.20 ns, power-up 1.39 mV, 8.16 mA | 876 |
| swing 2 (kept) | swing 1, with three plain latches (`XE6`, `XE7`, `XE9`) before the `en` kill driver | slow | 42.6 | 410 | ack 0.80 ns, kill 0.71 ns, power-up 0.36 mV, 5.85 mA | 624 |
| | the same | tt | 42.5 | 614 | ack 0.66 ns, kill 0.37 ns, power-up 0.88 mV, 7.30 mA | 625 |
| | the same | fast | 42.4 | 755 | ack 0.57 ns, kill 0.36 ns, power-up 1.39 mV, 8.69 mA | 625 |

Attempt runt 1 was run at fast only; the design kept carries it and was run at all three corners as swing 2. The slow swing of the kept design (410 mVpp, full rate at 0.3 V a side) leaves only 10 mV to the limit.

Variants tried in the short deck on the way, each against the one before it:

| Variant | Corner | Least pulse | Swing, half and full rate (mVpp) | Result |
|---|---|---|---|---|
| design before these changes | fast, tt, slow | 19.9 (fast, 26.14 ns), 44.5, 41.8 | 693 and 573, 566 and 453, 121 and 277 | the runt and the starved ring above |
| `half` kill driver fed straight from the divide-by-2 flop, `en` through one plain latch | slow | 39.1 | 139 and 259 | the drive latch took the flop's 0.25 V swing at 125 C, so `hsb` sat lower and ring latch `b` was weaker, full-rate duty worse |
| two plain latches in the same clock-low half on both paths | tt | 38.2 (13.48 ns, gate opening) | 567 and 453 | two latches in one half cycle finish too late for the kill driver |
| `en` through one plain latch, `half` through two (runt 1) | fast, tt, slow | 45.9, 44.5, 42.1 | 698 and 584, 572 and 461, 126 and 281 | kept as runt 1 |
| static kill device removed from ring latch `b` | slow | not taken (16 ns run) | 107 | no help alone |
| ring loads 620 Ω | slow | 13.5 (26.15 ns, gate closing) | 454 and 312 | ring regenerates; closing runt, see above |
| and 400 Ω output loads | slow | 39.8 | 542 and 339 | duty worse, little swing |
| and mux 8 µm steering, 14 µm clock devices | slow | 40.4 | 597 and 401 | duty at the limit |
| and mux clock devices 14 µm alone | slow | 38.9 | 530 and 337 | |
| mux change, ring latch `b` with a 24 µm kill (swing 1) | slow | 17.3 (26.15 ns) | 598 and 425 | steady duty 43.4%; the closing runt was missed in the short deck at first |
| the same with a 30 µm kill | slow | 20.0 (26.15 ns) | 593 and 432 | |
| swing 1 with a 24 µm kill in ring latch `a` too | slow | 28.1 (26.14 ns) | 590 and 432 | |
| swing 1 with ring latch `a` back at 500 Ω | slow | 45.1 | 413 and 410 | works, with little swing margin |
| swing 1 with three plain latches for `en` (swing 2) | slow | 43.3 | 589 and 423 | kept |

## Charge pump range against the detector's gain (`cp`, bench `blocks`)

- With the detector curve in the model, the 10-unit pump put the loop at 7.5 to 8.7 MHz at tt and slow and 8.9 to 10.8 MHz at fast, with 2.3 to 3.2 dB of peaking, and even trim 0 left every band above 6 MHz. The cause is in the detector, whose outputs rise in 110 to 160 ps against a 164 ps reset, so near lock the pulses are not fully formed and the net charge moves about 2.2 times (tt) to 2.75 times (fast) the DC current's. The pump's range was scaled down instead, in three attempts, each run through bench `blocks` at the corners named (schematic, model figures with the trim table regenerated from that attempt's tt file by `tsmodel trimtab`).

| Attempt | Pump | Corner | Trim 0 to 15, UP / DN (µA) | Detector gain at zero | Bandwidth (MHz), peaking (dB) |
|---|---|---|---|---|---|
| 1 | 4.5 fixed units as nine half units (1 µm NMOS), trims 0.25, 0.5, 1, 2 units | tt, slow, fast | slow 85 to 148 / 69 to 129 | 2.59, 2.51, 3.33 | 3.71 to 4.53, 3.81 to 4.60, 5.04 to 6.46 (fast misses 6 MHz); peaking at most 1.16 |
| 2 | as 1 with seven half units (3.5 units) | tt, fast | tt 75 to 148 / 62 to 131 | 2.70, 3.48 | 3.67 to 4.52, 4.40 to 5.92; UP and DN 18% apart at trim 0, not kept |
| 3 (kept) | 3 whole units and one half unit fixed, trims 0.25, 0.5, 1, 2 units | tt, slow, fast | tt 67 to 140 / 66 to 135 | 2.69, 2.54, 3.45 | 3.56 to 4.42, 3.69 to 4.45, 4.34 to 5.73; peaking 1.19, 1.03, 1.23 |

- The narrow half and quarter units do not carry a half or a quarter of a unit's current: nine 1 µm NMOS half units gave 18% less than the PMOS side, and at fast seven half units gave 0.52 of the 10-unit pump where 0.45 was meant. The fixed part is therefore made of whole units, and only the trim's lower bits use the small devices.
- The detector's gain at zero error rises as the pump's current falls (2.18 to 2.69 at tt), since part of its excess charge does not scale with the current, and it is 1.28 times higher at fast than at tt. Attempt 3 meets the rows at every corner, with 0.27 MHz left at fast. The spread comes from the detector, whose outputs should form fully within the reset so that its gain is near 1 at every corner; that is left for the detector.
- The pump's floor is 67 µA at tt. The pump-mirror fault (`tests/faults/pump_mirror.patch`) was remade for the new arrays: the model on attempt 3's tt file with the currents scaled as the patch scales them gives 1.85 to 2.90 MHz (model, not a run of the patched netlist).

## Operating point of the ten-cycle loop deck at fast (bench `loop`)

- At fast the whole-`pll_core` deck of the two-run bench found no operating point with any of the four solver settings of its probe (default, gmin 1e-10, KLU with it, KLU), so bench `loop` stopped at fast and its rows there were not measured (a run of `.ci/run` on a clean clone of the tree before these changes, stopped once this was seen). Without the `.ic` lines the deck fails too, and node sets from the `bias` block's own operating point do not help. The singular nodes are in the pump's reference loop (`xcp.xmd1`), which rests with no current, in the CMOS 2/3 cell's output and in the buffer's kill flip-flops. A shunt of 10 GΩ from every node to ground (`.options rshunt=1e10`) lets dynamic gmin stepping finish (3 CPU minutes for the probe at fast); its 55 pA at Vctrl moves C1 by under 0.1 mV over the run. The probe now tries it after the four settings. With the pump of 3.5 units (above) the default setting finds the point at every corner in the sign-off run, so the shunt has not been used in a run to the end.

## Two-run loop bench as plain decks

At tt with `SETTLE_CYCLES=10`, the script stops on its check that the settling run ends within 20 mV of the fitted lock point (0.538549 V against 0.51651 V). This happens with the script of the previous commit as well as with the plain decks. The average is taken over the last 50 ns, which for a ten-cycle run is the whole time after release, when the step still holds Vctrl away from the lock point. The check is kept as it is. A ten-cycle run will only pass it when the step moves Vctrl by less than 20 mV on average. The 100-cycle run of the sign-off bench was not run in this change.

## Sign-off run within 60 minutes (benches `loop`, `blocks`, `pfd`)

- The ten-cycle deck of the two-run bench was to take the reference buffer's delay from its own run, so that it need not wait for the divider fit. A second pulse source in series with the reference, for two pulses before the reference is placed, left the deck with no operating point at tt under all five solver settings of its probe (the unchanged deck finds it with the first). The fix keeps the deck's circuit as it was: the reference source itself now runs from 1 ns with the detector held clear, its pulses end before the reference is placed at 14 ns, and the deck takes the delay from the third rising edge. The probe then finds the operating point with the first setting at tt, slow and fast (on the corner files of the earlier sign-off run).
- The detector bench's phase walk, split in two halves for bench `blocks`, first gave no lock hit in either half (`hit_lead_ps` and `hit_lag_ps` 1e12, and the model refused the file). The half's step count was a vector made after the bench's first `tran`, and a vector made in one analysis's plot is not seen after the next `tran`, so the walk's loop ran no step. It is a control-language variable now; the halves give 129.97 ps (lag, as the whole walk) and 159.99 ps (lead, against 160 for the whole walk, whose lead side follows the lag side instead of starting at zero error).
- The incycle deck at a 5 ps step instead of 3.3 ps, tried for its CPU time, stopped at 0.18 ns with "timestep too small" on Vctrl, with and without the oscillator bench's `chgtol=1e-18`; it keeps 3.3 ps.

## Tank layout

- The first DRC run of the drawn tank found two rules broken. The bank's gate-contact pads on Metal1 were 0.29 by 0.26 um (0.075 um² against M1.d's 0.09), and where the vertical ptap strips met the top and bottom edges of the substrate ring their Metal1 left 0.1 um notches (M1.b). The pads are now 0.36 um wide and the strips' Metal1 runs through the joints. DRC then found no error.
- The first LVS run found 35 MIM capacitors in the layout against 13 in the schematic (parallel ones merged) and 42 nets against 20. Each unit had its own x and y nodes, but the schematic's m=2, 4 and 8 make the x (and the y) of one bit a single net, so the units were not parallel and could not merge. Metal3 lines now join the x nodes and the y nodes of each bit's units, and LVS matches.
- The first version of the MSB fault set the row count to 14. That moved the ring's top edge down onto the varactor columns, and LVS failed on vctrl shorted to VSS instead of on the MSB. The patch now leaves the top unit out of the list of drawn units and keeps the floorplan, and LVS reports XS3 at W=336 against 384 and XC3p and XC3n at 219.52 against 250.88 um².

## Tank settled for stress, and the drawn tank in the loop

- The bank's off cells were held at VDD by their pull-ups, so each off cell's nodes swung about 0.9 of the tank's swing around VDD. With the device voltages now printed by bench `osc` (schematic), the largest gate voltage was 1.647 V at tt and 1.729 V at fast (switch gate to its node, and the pull-downs), and the largest drain-source voltage 1.586 V at tt and 1.711 V at fast (the pull-downs), over the kit's 1.65 V and 1.5 V. The off cells are now held at vm, half the supply, from an rppd divider in the tank with its own MIM cap. The same bench then gives 1.423 V and 1.037 V at tt, 1.246 and 0.939 V at slow and 1.582 and 1.139 V at fast (the varactor's gate now being the largest), and 1.544 and 1.049 V on fast transistors at 125 C. The top band moved down by 28 MHz at tt, from the off switches' larger junction capacitance at the smaller reverse bias, and the overlap stayed at 72 MHz.
- The first version of the device-voltage measure in bench `osc` printed indices. In ngspice's control language `let settled = time > 3e-9` redirects the output to a file named 3e-9 instead of comparing, and `vector(N)` counts up from 0. The window is now `time gt 3e-9` and the maxima start from `vector(N)*0`.
- Magic writes every finger of the drawn tank as its own transistor (516 in all), and one 5 ns run of the oscillator deck took about 64 CPU seconds against about 6 on the schematic, which would have multiplied the CPU time of every bench that holds the oscillator by about eight. `layout/merge_fingers.py` merges fingers with the same nets and size into one instance with m (22 instances) and keeps every wiring capacitor. On band 0 at tt the merged netlist gives 5.98501, 6.01977, 6.05336 and 6.08363 GHz at the four control voltages against 5.98511, 6.01955, 6.05327 and 6.08367 GHz on Magic's own netlist, in 23.6 CPU seconds against 257 (hand runs of the oscillator deck, coil of 1.0 nH). The varactors' source areas differ between the two: Magic gives the whole vctrl diffusion to one source and zero to the other 95, which the kit's model reads as "compute my own", and the merge gives each source its drain's area instead.
- The extracted tank tuned 225 to 260 MHz lower at the top of the range than the schematic and 17 MHz lower at the bottom (bench `osc` on `signoff/tank.toml`, coil 1.0 nH): 5.414 to 6.084 GHz at tt, 5.224 to 5.941 at slow and 5.603 to 6.234 at fast, so `range_high` failed at slow. The wiring adds about 80 fF a tank node, and the switch fingers' x-to-y coupling raises the bank's off capacitance. The coil was made 0.922 nH at the same Q, which the inductor's design still leaves free. A first step to 0.926 nH gave 6.165 GHz at the top at slow against 5.809 GHz at the bottom at fast, and 0.922 nH gives 6.177 and 5.819 GHz, 27 and 31 MHz inside the limits.
- `signoff extract` refuses a configuration whose `extracted` file does not exist yet, so the Magic netlist that the merge reads is extracted through `layout/magic.toml`, which has no `extracted` key. The MSB fault's first build (`make layout`) failed in that extraction, which signoff counts as no catch. The fault now builds the GDS alone (`make layout-gds`), and its LVS fails on XS3 (W=336 against 384) and the b3 capacitors.
- The oscillator bench put 10 fF of wire a side for the divider and 10 fF for the output buffer on the tank, and `pll_core` had none, so the bench's curves sat 39 MHz (tt) to 68 MHz (slow) below the oscillator of the two-run bench at the same Vctrl, and the model's lock point 0.13 to 0.22 V above the fitted one (bench `loop` at tt and slow on the extracted tank, 29f393e). This was most of the model's 20.6% and 24.6% departure from the settling run. `pll_core` and the two-run bench's oscillator fit now carry the same estimated wires as the bench, and the fit's 6 GHz point moves to 0.583 V at tt against the bench's 0.589 V, and the departure to 6.4, 16.3 and 5.0% at tt, slow and fast.
- With the loop presets taken from the extracted tank, the ten-cycle deck of bench `loop` found its operating point at fast only with the third solver setting of its probe (KLU with gmin 1e-10) and at tt with the second; the divider fit at fast also took the third. A kick of ±0.05 V on the tank instead of ±0.1 V found the point at fast with the default setting in a hand probe, but the probe's settings were kept as they are, since they find the point at every corner. Each failed setting costs about 80 CPU seconds.
- The tank-node wires were then moved into `vco` itself (one 25 fF element a side in place of 5 fF there and two 10 fF elements outside), the same capacitance on the same nodes. On a clean clone of that tree (fc2388d) the ten-cycle deck of bench `loop` found no operating point at tt under any of the five solver settings of its probe, so `.ci/run` stopped with the loop rows unmeasured; the other figures moved in their fourth or fifth digit (the jitter estimate from 1.1255 to 1.0802 ps, for a reason not traced). The change was reverted (e2cfe02), so the wires stand in `pll_core`, in the oscillator fit and in the benches, as before. The deck's operating point at the preset stays fragile.

## Lock error of the settling run (bench `loop`)

- The settling run's `lock_error_ps` (15.2, 25.5 and 21.4 ps at slow, tt and fast, against the specification's 30 ps) was thought to judge partly the behavioural divider's edge. With `cml2cmos` and `div23_cmos` on transistors behind a stand-in of the last CML output it moves by under 0.1 ps, because the stand-in already drives `div_clk` through the chain's own output cell. The figure is the detector and pump's static offset at the loop's trim and lock voltage (11.1, 13.8 and 13.8 ps with the divider early) plus 4 to 12 ps of the step response's slow tail still left at cycle 90 (Loop runs, "Lock error of the settling run, split by source"). At tt the two leave the row 4.5 ps of margin.
- The zero-error charge behind that offset is 3.0, 3.7 and 6.0 fC a cycle. The pump alone, driven with equal pulses of the lock's width (243, 175 and 116 ps), gives 2.3, 2.7 and 2.0 fC of it, and its charge moves from -3.6 to +5.1 fC as the width goes from 120 to 280 ps, while bench `cp` judges one 160 ps pair. The pump's DC UP/DN mismatch at the lock point (+3.8%, +2.9% and +1.0%) is only 36%, 15% and 2% of the total. Bench `blocks` measures the charge at trim 8 and VDD/2 only. Still open: `pfd` and `cp` need their zero-error charge cut at the loop's trims and lock voltages, and nothing was changed in either.

## Block benches at the crossings (benches `osc`, `buffer`, `pfd`, `cp`)

These were met by `make crossings` (Loop runs, "Block benches at the crossings"). None was mended in `spice/` at the time. Each case stays listed here, and a case mended since ends with its mend.

- **Output swing with slow transistors and low R.** At ss, 1.14 V, 125 C with bcs R and C, `output_swing` reads 208 mVpp against 400. At half rate the ring latches toggle with only -105 to 137 mV between `a` and `ab`, because their 620 Ω loads (about 560 Ω at bcs) leave too little loop gain with slow devices when hot, so the mux steers its current half way. At full rate the swing is 376 mVpp, set by the 300 Ω output loads at bcs. In a copy of the netlist, ring latch loads 2.9 µm long instead of 2.4 µm gave 577 and 396 mVpp, and with output loads 2.7 µm long instead of 2.3 µm as well, 636 and 424 mVpp (27 ns cut of the bench deck). The whole deck with both changes met every row there, but at ff, 1.26 V, -40 C with high R and C it cut the shortest pulse from 37.0 to 30.2%, so the change waits for the runt below. The netlist sizes both loads for 125 C, which the slow corner reaches with rppd at wcs, and they need sizing at the low-R crossing as well. Mended with both loads at the tank swings of bench `osc`: 524 mVpp at that crossing (see "Output buffer at the tank swings of bench `osc`").
- **Runt pulse with fast transistors and high R.** At ff, 1.26 V, -40 C with wcs R and C, `runt_free` reads 37.0% against 40, in every full-rate block with the tank at 0.8 V a side (positive half 97 to 104 ps, negative half 62 ps). At full rate ring latch b is held low only by its kill device outweighing a high data input, and its differential moves between -699 and -208 mV each cycle, so in the clock-low half the mux steers part of its current to the wrong side and the output's mean sits +153 mV off. A kill device 40 µm wide instead of 24 µm changed nothing (61.5 ps). Holding b low at full rate without fighting its data input, for example by gating the data pair's current with `half`, is the direction, and it was not tried. Mended with a select pair in ring latch b that takes the data pair's current at full rate: 46.9% at that crossing. The select pair then gave a runt at slow process and -40 C, mended in the `en` path (see "Output buffer at the tank swings of bench `osc`").
- **Lock-hit thresholds collapse when slow and cold.** At ss, 1.14 V, -40 C the detector's lock sampler flags hits at 10 ps (reference leading) and 0 ps (divider leading), against 50 to 300 ps. The sampling delay is two `sg13g2_dlygate4sd3_1` and two inverters, and the end of a zero-error pulse is set by the flip-flops, the C-element and the overlap inverters. At ss the sampling delay is 1098 ps at 125 C and 874 ps at -40 C, while the pulse ends at 777 and 772 ps, so the margin between them shrinks from 321 to 102 ps when cold. At ff the pulse path is faster (406 to 502 ps), which the delay cells follow only in part, and the thresholds span 0 to 300 ps over the four crossings. A sampling delay built from the pulse path's own gate types, so that it follows both process and temperature, is needed, and then a check at the slow, cold and the fast, hot, low-supply crossings, which bound it. Not tried. Mended with the samplers clocked through a copy of the reset path (see "Lock samplers at slow and cold").
- **Pump offset at the fast crossings.** Bench `cp` has no row, but its locked pulse pair leaves a net charge worth 102.8 ps at ff, 1.26 V, -40 C with high R and C (trim 0, 0.80 V) and 43.9 ps at ff, 1.14 V, 125 C, against 86.0 ps at the fast corner, where the loop's lock rows are met. How it carries over to the lock error at the crossings was not traced, because bench `loop` was not run there.
- **Oscillator bench stops at fast transistors with high R and C.** At ff, 1.26 V, -40 C with wcs R and C, bands 8, 10 and 11 at 0.35 V stop within 160 ps on a too-small step at `vctrl`, even with `chgtol=1e-18`, and the deck then fails every row. `method=gear` runs every band and meets every row, reading 4 to 16 MHz lower than trap. `rshunt=1e12` moved the stop to band 9. The deck also prints 1.2e-08 GHz as a failed run's band frequency (`f8_lo_ghz`, and `f8_v0_ghz` in lane mode) before it sets the rows to fail. Not met again: on the working tree after 98ee9f4 bench `osc` ran every band at that crossing with trap and met every row (Loop runs, "Output buffer at the tank swings of bench `osc`"). Nothing was changed for it, so the cause is not known.
- **Buffer bench against signoff's time limit.** At ss, 1.14 V, -40 C the buffer deck needed 838 CPU seconds but got only half a core, and signoff stopped it at 30 minutes. The same deck took 705 CPU seconds by hand and met every row.

## Lock samplers at slow and cold

- At slow process and -40 C (1.14 V, R and C at wcs) bench `pfd` gave `hit_lead_ps` 10 and `hit_lag_ps` 0, so the lock detector would have marked nearly every window bad. The samplers were clocked through two `sg13g2_dlygate4sd3_1` cells and two inverters. At zero error that edge came 839 ps after the reference edge at tt and 975 ps at slow and cold, while the pulse that the samplers read (`any_g`) ended at 650 and 893 ps. The delay cells' long-channel stages slowed by a factor of 1.16 between the two corners where the detector's own gates slowed by 1.37, so the 188 ps between pulse end and sampling edge shrank to 82 ps, and the sampling flip-flop's setup time took most of that. The outcome near zero error then depended on the previous cycles: a walk from 300 ps divider leading up to zero error still hit at zero. The bench's walk was not at fault.
- Each sampler is now clocked from the Q_N of its own detector flip-flop through a copy of the path that ends the pulse (the C-element's two NANDs, the three reset-delay inverters with their 5 fF, and copies of `XLA` and `XLI1`), then five inverters, the first four loaded with 8 fF each and the fifth driving only the sampler's clock pin. The sampling edge and the pulse end are then made of the same gates and move together, and the threshold is only the five margin stages plus the flip-flop's setup. Q_N was unused before, so the UP and DN path sees no new load (`reset_ps` moved by under 0.05 ps). The bench then gives lead and lag thresholds of 70 and 60 ps at fast up to 210 and 150 ps at slow and cold (table in Loop runs, "Lock samplers at slow and cold"). The detector draws about 23 µA more.
- In the first try of the copy, the copy of `XLA` had both of its A inputs tied low, which holds its output high, so the samplers were never clocked and no error gave a hit. The copy of the O21AI now has A1 high and A2 low, as `XLA` has one of `qu` and `qd` high when the pulse ends.
- Taken out again. With the new samplers in `pfd`, bench `loop` at fast stopped in bench `blocks`' delay deck, which holds the detector: its operating point was not found (timestep too small at the bias block's pnp, `xbias.xqa`), and no delays were measured (`signoff sim signoff/tilesynth.toml loop --corner fast`, schematic, the tree of f542133 with the new `pfd` and `lpf`). The same bench with the old `pfd` and the new `lpf` passed that deck. `spice/pfd.spice` is therefore as before, the miss at slow and cold stands under `crossings` in `signoff/pending`, and the new samplers wait until the delay deck's start is made robust, for example with node sets on the detector's new nodes.
- Put back. Q_N falls when its flip-flop sets, and the copy of the pulse-end path is seven inverting gates, so a copy started straight from Q_N gives a falling edge after the five margin inverters, on which the samplers do not sample. An `sg13g2_inv_1` on each Q_N now stands in for the flip-flop's own Q stage, so every gate of the copy switches in the same direction as its original and the sampling edge rises. The delay deck's start that made the samplers leave is mended (see "One start for every deck"), and bench `pfd` now starts from its clear alone, with both clocks static and every flip-flop, the samplers' too, held reset through the operating point. It meets the rows at the three corners, the four crossings and both crossings at 1.26 V, with thresholds from 69.9 ps (lag, fast) to 210 ps (lead, slow and slow_cold) (Loop runs, "Lock samplers back in"). Bench `blocks` at slow_cold, run by `make model-crossings`, gives 210 and 140.03 ps and a parameter file the model accepts.
- `guard_delay` came out 8 to 16 ps shorter with the copied-path samplers, though no guard device changed. In the committed detector `ref_i` and `div_i` also drove the first delay cell of each sampler line. Without that load the input buffers' edges are sharper and the detector flip-flops set about 12 ps sooner after the pin edge at tt (`qd` rose 292.7 against 304.6 ps and `dn` fell 1247.2 against 1259.2 ps after the fifth divider edge, hand runs of the bench's first part). UP and DN both turn on 12 ps sooner, so `reset_ps` and the skew do not move, while `guard_delay` is timed from the divider pin and takes the whole 12 ps. It is not a fault.
- The first bench for the samplers' timing looked for a change of `lock_hit` after every step of the walk. Most steps have none, so that measure failed, and signoff voids a run in which a failed measure feeds other lines (three runs voided, with the same thresholds as the final ones in their logs). The change is now measured only in a cycle whose level differs from the last one, where a crossing must exist.
- **The copied-path samplers move the detector's gain near zero.** With the new samplers the detector deck's gain near zero at tt (trim 8) is 209.7 µA (UP) and 252.6 µA (DN) against 240.1 and 239.8 µA with the earlier samplers, and the charge at zero error 4.14 against 3.77 fC. The deck gives the same figures with and without the bias block's `.ic` lines, so the start is not the cause. Two hand runs of the same deck split it: the new netlist with an `sg13g2_dlygate4sd3_1` input put back on each of `ref_i` and `div_i` as a dummy load gave 228.2 and 244.8 µA, and the earlier netlist with an inverter on each flip-flop's Q_N gave 227.8 and 244.9 µA. About half comes from the Q_N load and half from the sharper input-buffer edges now that the delay cells no longer load `ref_i` and `div_i`. The UP side of the curve is the more linear for it (0.21 fC/ps from 6 to 30 ps, against 0.30 falling to 0.21 before). Nothing was changed for it. Bench `blocks` meets the bandwidth rows with it at the sign-off corners (tt 3.37 to 4.20 MHz and 1.22 dB, slow 3.96 to 4.78 MHz and 1.00 dB, fast 3.58 to 5.36 MHz and 1.36 dB, against 3.74 to 4.39, 3.80 to 4.61 and 3.48 to 5.28 MHz before, model on each run's parameter file, Loop runs, "Bench `blocks` on the final tree"). At typical process and -40 C `bandwidth_low` falls to 2.79 MHz against the row's 3 MHz (3.80 MHz on the earlier samplers, bench `blocks` by `make model-crossings`, model), a miss that stands under `crossings`.

## Detector and pump at 200 to 500 µA (`pfd`, `cp`)

- The first output stage behind the detector's NAND3 had a 3u/1.5u first stage feeding a 6u/3u stage, a 3u/6u pass gate and 12u/6u drivers. The kit NAND3 and that first stage could not drive the load, and at fast their outputs swung in 75 to 100 ps. With the three-inverter reset delay the pulses at the pins were 72 ps wide at fast, the pump's `gupoff` and `gdnon` never rose above 20 mV there, and at tt `gupoff` reached only 0.92 V. The stages are now 2u/1u, 2u/1u and 6u/3u with a 1.5u/3u pass gate, the pump's NOR inputs have 6 µm series PMOS, and the reset delay has five inverters.
- With 5 fF on two of the five reset-delay inverters the overlap was 166 ps at fast and 247 ps at tt. The slope probe then gave a charge slope near zero of 1.12 times the DC current at fast (trim 8), but only 0.66 and 0.70 of it at ±100 ps. With the filter node held by 1 nF and a 2 ps time step the curve was smooth, and the slope still fell from 0.53 fC/ps near zero to 0.36 fC/ps beyond 60 ps (DC current 0.41 mA). The UP switch's charge grew at 0.97 of its DC current for every error, while the DN pulse, lagging, was 8 ps shorter at 30 and 150 ps of error than at zero error, at the switch gates as at the detector's pins. The reset comes later when both flip-flops set together than when one has led, because the C-element's NAND2 sees both of its slow inputs rise at once.
- The x2 flip-flops made qu and qd sharper and raised the ratio of the slopes (30 to 150 ps against 0 to 30 ps, filter node held) from 0.74 to 0.78 at fast. A dump capacitor three times larger (7.3 pF) raised the slope beyond 60 ps by about 5%, since the dump node then moves less while one pulse runs alone. Both are kept. The linearity is still not met (see Loop runs, "Detector and pump at 200 to 500 µA"). What remains is the lagging pulse's dependence on the error near zero, which a reset path insensitive to the arrival order (for example a C-element input stage with sharp, buffered inputs) would have to remove; that was not tried.
- The pump of 11 fixed units (206 to 489 µA at tt) assumed a detector of slope one. With the slope near zero still 1.7 times the DC current, `tsmodel trimtab` put every band at trim 0, and bench `blocks` at slow, on the earlier table, gave 6.41 to 7.15 MHz and 2.12 dB of peaking (`signoff sim signoff/tilesynth.toml blocks --corner slow`, schematic, run folder `build/i13/blocks-slow`). A pump of 5 fixed units (about 94 to 375 µA at tt) then gave trims 1 to 6 and 3.70 to 4.53 MHz with 1.16 dB at tt, but at fast 5.54 to 8.70 MHz and 1.54 dB (`build/i13/blocks-fast2`): the few fC that the detector's reset adds within a few ps of zero error weigh more against a smaller current, and the slope near zero there was 4.4 to 7.4 times the DC current at trim 0 and 2.4 at trim 8. Neither pump holds the bandwidth rows with this detector, so the detector and pump were withdrawn and the earlier pair (3.5 units, 67 to 140 µA, the old detector) stays, with its trim table. The detector deck's curves at three trims and two output voltages and the model that read them went with them, because with the earlier pump the curve at 0.78 V carries a static offset of 56 to 120 ps, with which the model's holdover run does not lock (below).

## Oscillator tail filter

- The first filter had the sizes of the architecture, 440 kΩ of rppd and 20 pF of cap_cmim, with a 4 µm bypass switch and no dummy. While the bypass is closed the bias block charges the capacitor through its four-unit diode, with a time constant of the total capacitance over the diode's transconductance (43 ns at tt with the tails' 4 pF of gate). At slow the tails came within 1% of their final current only 451 ns after `en`, after the first band count starts at 400 ns, and `startup_ns` of bench `bias` rose to 418 ns against the row's 300 (hand runs of the bench's deck with the block and its 450 tail units). 13.5 pF still gave 293 ns. The capacitor is now 9.5 pF and the switch 8 µm (0.45 kΩ at slow), which give 192 ns and 199 ns there, and the corner is set by the resistor.
- With 500 kΩ the tails' gate leakage (0.65 nA at tt, 1.5 nA at fast, 4.4 nA with fast transistors at 125 C in an operating point) dropped 0.74 mV across the resistor at fast once the bypass opened, and 2.2 mV at that crossing, so the locked tail current sat 0.66% under the counted one at fast (bench `bias`). The resistor is now 330 kΩ, which gives 0.43% at fast and 0.60% at the crossing, and the corner moves from 24 to 36 kHz at tt.
- The bias block's part of the oscillator noise was fitted as W + K/f by least squares on relative error. Behind the filter it falls as 1/f² from the corner, which that form cannot follow: the fit kept the 10 kHz points and read 2 times low at 1 MHz, where its worst point was 99% off. A first bound, K through the 1 MHz point, gave 0.078 ps at tt where the spectrum's own shape, taken through the loop's error transfer, gives 0.10 ps, because it reads low between 100 kHz and 1 MHz. The bound now starts at 300 kHz.
- With the filter in, bench `blocks` at fast stopped in band 8 of the oscillator deck at 0.35 V, on a too-small step at `vctrl` 1.05 ns into the run, where the committed oscillator ran. The deck's charge tolerance goes from 1e-18 to 1e-20, which runs that point at the same CPU, and benches `osc` at tt and fast then ran every band. Bench `blocks` at fast was not run again with it.

## Detector curves at three trims and two output voltages

- **Detector offset at the top of the pump's window.** Measured with the pump's output at 0.42 and 0.78 V, the detector and pump of 758748c left a charge at zero error worth 18 to 27 ps of the DC current at 0.42 V but 56 to 120 ps at 0.78 V (trims 15 and 0), where the single curve at VDD/2 had given 36 ps. With the curves interpolated in the pump node's voltage, the model's lock in band 12 near 0.80 V kept a static error over the 50 ps of its lock criterion, and `tsmodel all` stopped at the holdover run. The reworked detector and pump (pump 206 to 489 µA, reset 238 ps) give -13 to 13 ps over the same six curves, and the model ran through with them, with the delay deck's figures of the first run in place of the missing ones (an estimate; Loop runs, "Detector curves at three trims and two output voltages").
- **Partly formed pulses remain.** With the reworked detector and pump the slope at ±100 ps is still only 0.43 to 0.50 of the slope near zero at tt, against the 0.8 to 1.25 of row `detector_linearity`, and each ps near lock moves 1.67 to 1.80 times the DC current's charge. Not mended here.

## Oscillator and delay decks on the tail filter and the withdrawn detector

- Bench `blocks` at fast stopped in band 3 of the oscillator deck at 0.65 V (a too-small step at `vctrl` 0.95 ns into the run) with the charge tolerance at 1e-20, the setting that got band 8 through at 0.35 V. Retries of that run with `option chgtol=1e-18`, `chgtol=1e-16` or `method=gear` set in the deck's control section stopped at the same time point (whether an option set there reaches a reset run was not checked); at a 2 ps largest step it ran (6.3173 GHz, against 6.3159 GHz at 2.5 ps). The deck now runs a transient that stops short once more at a 2 ps step and says so in its log, and bench `blocks` accepts a stop only when such a retry follows it.
- With the detector of x2 flip-flops and its new lock samplers, bench `blocks`' delay deck found no operating point at tt: gmin and source stepping failed, and ngspice's transient operating point ran 7 minutes without an end before it was stopped. The samplers' flip-flops leave a node floating while the detector is held clear (KLU reports a singular matrix there). KLU with gmin at 1e-10 finds the point at tt (`div_delay_ps` 717.38 against 717.26 before), but not at slow, where the default does (896.7 ps, as in the bench's run). At fast only KLU alone found it (the default ran ngspice's transient operating point for over 9 minutes without an end). The deck now takes its solver setting from a short probe that tries the default, KLU with the larger gmin, KLU alone, a larger gmin and a 10 Gohm shunt, in that order, as the ten-cycle deck of bench `loop` already did, and keeps the first that finds the point. Node sets on the CMOS 2/3 cell's state, as the divider's noise deck has them, made it fail at slow as well and were not kept. A setting whose stepping fails can still fall back on the transient operating point and run for a long time; the default comes first because it found the point with the earlier detector at every corner.
- With the tail filter in, the oscillator fit of bench `loop` at fast stopped 0.19 ns into its run at 60 mV above the preset, on a too-small step at the band bit `b0`, and the bench then failed on a window outside the data (`signoff sim signoff/tilesynth.toml loop --corner fast`, run folder `build/r13/loop-fast`). Run again at a 2 ps step it reached 12 ns and gave 6.0181 GHz, between the other two points' 5.9806 and 5.9983 GHz. The fit's deck and bench `spur`'s gain deck now run a stopped transient once more at a 2 ps step, as the oscillator deck does, and their scripts pass a stop only when that retry follows it.
- With the tail filter in, the ten-cycle deck of bench `loop` found no operating point at tt and at fast with any of its five solver settings: each ran into ngspice's transient operating point and failed there (`build/r13/loop-tt`, `build/r13/loop-fast`). At slow the default setting still found it. The deck now starts from the bias block's own operating point at the corner (`bias_op.sp` run in the bench's folder, as bench `blocks` does for its divider decks), with the tails' filtered gate set to `vbg`. At tt the default setting then still failed and gmin at 1e-10, or KLU with it, found the point; the probe tries those in that order. At fast none of the five settings found it even with the node sets; of six more tried on the probe (gmin 1e-9 and 1e-8, KLU with gmin 1e-9, KLU or gmin 1e-10 with a shunt), only gmin at 1e-8 did, and the probe now tries it last.
- Mended. Every deck of benches `blocks`, `loop` and `spur` now starts by one method, and the solver probes and their ladders are gone (see "One start for every deck"). The delay, divider-fit and ten-cycle decks, with the copied-path lock samplers and the divide-by-2 of wide latch pairs, find their points with the default solver at the three corners, the four crossings and both crossings at 1.26 V. On the same netlist at fast the ten-cycle deck's old ladder took 290 CPU s to find its point with the sixth setting and the divider fit's 761 CPU s, against 28 and 3.7 CPU s now (Loop runs, "One start for every deck").


## The detector's slope near zero: a second build, also withdrawn (`pfd`, `cp`, detector deck)

The detector withdrawn above moved 1.5 to 2.2 times its DC charge per ps near zero error. Hand decks in `build/dlin/` split the cause (schematic, tt, trim 8, pump output at 0.42 V unless named), and a second build mended the detector's part; it is kept in commit 1cf58ab and was taken out again for the reasons at the end of this section:

- **Not the pump.** The pump alone, on ideal pulses with 30 ps edges and a 240 ps overlap and its output held by a source, moved 0.377 fC/ps near zero and 0.352 to 0.364 beyond 30 ps (ratio about 0.95).
- **The lagging pulse ended early.** With the clocks repeating one error each cycle, the pins' pulses ended together at zero error, but at +150 ps the leading pulse ended 4.3 ps after the lagging one (2.3 ps at +30 ps). The node behind the kit NAND3, `sa`, was driven by a 2 µm PMOS into the second stage, a pass gate and the 9 µm `upb` driver behind it, and still crept towards VDD 300 ps after the pulse started; the older a pulse, the higher `sa` stood when the reset came and the later it fell. A NAND3 of 3 µm devices and an 8/4 µm first stage mend it: both pulses then end within 0.05 ps of each other from 0 to 150 ps.
- **The second flip-flop set late.** With the C-element's and the guard's gates on Q, the flip-flop that set 30 ps after the other saw a load that depended on the first one's state and set 1.2 to 2 ps late. With the C-element, the guard and the lock samplers on Q_N and Q driving only its NAND3, the pin widths' difference follows the error within 2% from -30 to +150 ps (1.02 to 1.04 near zero, 0.99 beyond 30 ps).
- **The flip-flops' own reset raced the pulse end.** With the reset delay at five inverters the kit flip-flop's reset (200 to 250 ps) could clear Q before `r_dn` ended the pulse. Cleared from `r_d6`, one inverter after `r_dn`, Q falls about 150 ps after the pulses end (tt). The guard's ramp was made to charge only while one flip-flop is set alone, so that the longer overlap does not count towards it.
- **The dump node carried charge between cycles.** While one pulse runs alone the dump node moves at the whole pump current over its capacitor, and the buffer recovers over several ns. On the walk of the detector deck with the output held, the slope at ±100 ps over the slope near zero was 0.875 with the 7.3 pF capacitor and 300 µA output stage, 0.935 with four times the capacitor and 600 µA, and 0.975 with an ideal dump; at trim 15 at slow and fast the first gave 0.80 to 0.94 and the second 0.85 to 0.99 (3 ps step). The second build took the larger capacitor.
- **The filter node moved with the walk.** With the loop filter on the pump's output and a 1 MΩ hold, as the deck had it, the walk moved the node by up to about 50 mV, and the ratios were 0.62 and 0.54 even with the mended detector and dump, 0.91 and 0.79 with an ideal dump. That mixes the filter's response and the pump's output compliance into the detector's curve, while the model takes the filter and the pump's output capacitance apart. The second build's detector deck held the pump's output with a source at each of its two voltages.
- **The deck's time step read the slope near zero wrong.** At the deck's 10 ps largest step the cycles at ±3 ps were off by about 1 fC, and bench `blocks` gave ratios of 1.15 to 1.59 (slope near zero 131 to 420 µA) on the mended detector. At 3 ps the same run gave 0.96 and 0.98, at 5 ps 0.91 and 0.92. The second build ran the deck at 3 ps, first on 15 error points (about 410 CPU s a run against 160), then on 11.
- **The x2 flip-flops left the delay deck without an operating point.** With `sg13g2_dfrbp_2` the delay deck of bench `blocks` found no point at tt with KLU and gmin 1e-10, KLU alone or the default solver, and gmin 1e-10 then ran ngspice's transient operating point for over 9 minutes before it was stopped; a 10 GΩ shunt found it. With `sg13g2_dfrbp_1`, and nothing else changed, the default found it in a run alone, and in the last two bench runs (tt, fast), whose probe tried the two KLU settings first and failed on them, the default found it too; in one earlier bench run at tt KLU alone found it. Q drives one gate there, so the x1 output is enough.
- **The pump's noise weighs more.** The detector's gain near zero fell from 2.7 times to about 1.1 times the DC current and the overlap grew from 164 to about 390 ps at tt, so the pump's flicker noise, most of it from the bias copy that all its units share, gave 0.65 to 0.95 ps of the estimate at tt where it gives 0.18 ps (bench `blocks` runs of the second build). Filtering the pump's gate lines, as the oscillator's tails are, would take a bypass for the start-up and was not tried.
- **Why the second build was taken out.** Bench `blocks` with the pump of 11 fixed units and the 15-point walk met every row at tt (`detector_linearity` 0.844, 3.65 to 4.58 MHz, 1.17 dB, jitter 0.75 ps), but the trim table then put bands 12 to 15 at trim 0, so the pump went to 8 fixed units (150 to 430 µA). With that pump and the 11-point walk, the curves at 0.42 V gave ratios of 0.91 to 0.99 at tt and fast, but those at 0.78 V gave 0.74 to 0.78 at tt and 1.03 to 1.29 at fast, where the slope near zero fell to 0.77 of the DC current at trim 0. The walk's larger jumps before its near-zero points (-60, -12, -3 ps against -30, -12, -3) moved the tt ratio at 0.78 V from 0.84 to 0.74, so the dump buffer's memory of the cycles before is still in the curve, and most at the top of the window, where the PMOS sources have the least headroom. With a trim table estimated from the tt run of 11 units, bench `blocks` at fast gave 2.55 to 3.56 MHz and 1.68 dB of peaking (`build/lin/blocks-fast`), where the design in place meets both. The detector, pump, deck and model were therefore taken out again. What is left to try: curves taken with each error held for two cycles or more, so that the near-zero points do not carry the walk's history; a dump buffer that recovers within a cycle with a small capacitor; and the UP source's headroom at 0.78 V.

## Output buffer at the tank swings of bench `osc` (`outbuf`, benches `osc` and `buffer`)

Bench `buffer` drove its tank stand-in at 0.3 and 0.8 V a side at every corner, that is 0.6 and 1.6 Vpp a side. Bench `osc` on the extracted tank gives the bands that can lock at a corner 0.69 to 0.91 Vpp a side at their least and 0.96 to 1.41 Vpp at their greatest over the three corners and four crossings, so the bench now takes each condition's own pair from a table in its script. With those swings the two crossing cases of the buffer were taken up again (see "Block benches at the crossings").

- **Swing with slow transistors and low R.** Ring latch loads 2.9 µm long and output loads 2.7 µm long (750 and 350 Ω) raise `output_swing` at slow_low_rc to 534 mVpp (524 mVpp with the two latches of the runt's mend below). The committed buffer gives 375 mVpp there at the real swings, so the larger loads are needed.
- **Full-rate pulse with fast transistors and high R.** With the larger loads alone the full-rate negative half at fast_high_rc is 57 to 60 ps (34.2%), because ring latch b is held low at full rate only by its kill device outweighing a high data input. Ring latch b now has a select pair: `hs` steers the track current into the data pair and `hsb` straight onto `q`, so at full rate b sits fully low, and the shortest pulse there is 46.9%.
- **Runt at slow process and -40 C.** With b fully low, `bb` is fully high, and as the gate closes at full rate the kill device of ring latch a wins against its data device by only half the swing. At that crossing the drive latch's `es` also arrives late in its half cycle, so a cannot slew low within one track half, stays at +0.1 V for a cycle, and the output sends 12 to 17 ps pulses with the tank at its least swing (`runt_free` 7.4% against 40). A select pair in ring latch a as well removed that runt but left a so far down that the first pulse as the gate opens was 38 to 40%, and it gave a closing runt of 18 to 30% at slow_low_rc. A kill device of 30 or 45 µm in ring latch a gave 33.9 and 38.9%, and a faster drive latch did not bring `es` sooner. The committed buffer has no runt there (45.6%), so the miss came with the select pair in b. Mended in the `en` path, where the cause lay. After three plain latches the kill driver's input `e9` was still regenerating when the kill driver opened, so `es` was only half way over (-0.36 to -0.46 V of 0.85 V) through the track half in which ring latch a must fall. Two more plain tank-clocked latches (`XE10`, `XE11`), five in all, let the kill driver's input settle before it opens, and the shortest pulse at slow_cold is then the first one as the gate opens (75 ps, 44.75%), with every closing pulse a whole half cycle (84 to 86 ps). The gate acts one tank cycle later, so `ack_margin_ns` falls by 0.17 ns (0.40 ns at fast against the row's 0.2 ns), the buffer draws 0.28 to 0.35 mA more at full rate, and the tank sees 2.5 to 3 fF more a side.
- **Kill released before the core woke.** The power-up run lasted 20 ns, but the tank-clocked core wakes only once its clock devices' DC level has followed `vbn` up, about 20 ns after the bias enable at fast and 40 to 50 ns at slow. `run` rose on the third `d8` edge after the bias enable (8 ns), so the kill was gone when the ring woke, and as the ring latches left the state with both outputs at VDD the output sent a pulse of 20.5 mV with the committed buffer and 69.2 mV with the larger loads and the select pair (fast, 80 ns hand runs of the power-up part). `run` now counts its three `d8` edges from the moment the `en` path's drive latch shows off (`es` low) and holds itself once high. The kill is released at 30 to 35 ns at fast and 51 to 61 ns at slow, after the output has reached its off level, and the largest rise is under 0.2 mV. The power-up run lasts 80 ns and checks that the kill was released within it and that the clock level moved under 10 mV over its last 10 ns.
- **Power-up figure as a magnitude.** The buffer's off state is not zero. With a and b low the mux pulls `outp` low in both half cycles, so off is `outp` 0.4 to 0.8 V under `outn` with up to 0.3 V of ripple at the tank's rate. The largest magnitude of the differential output therefore reads the off level (118.7 mV at fast when the 20 ns run ended during the wake-up, 783 mV over 100 ns). A pulse of the wrong polarity shows as the output rising towards or over zero, so `output_powerup` keeps the signed maximum, and the magnitude that the design review asks for stands as an item not built.
- With the clocks at rest, the flip-flops cleared, every CML latch held off by `.ic` and the bias block's point as `.ic`, every part of the bench found its operating point at every condition, through ngspice's own dynamic gmin stepping with no option set. `vbn` moves -0.01 to -0.25 mV between the held point and 7 ns, so the held point is the block's own.

## One start for every deck (benches `blocks`, `loop`, `spur`)

Every deck of the three benches that holds the bias block, a latch or a flip-flop now starts by one method. `bias_op.sp` powers the bias block up alone at the corner (supply ramped over 10 ns, 1 µs of transient), and its node voltages at the end become `.ic` lines. Every clock is static at t = 0, the detector is held clear, every other latch and flip-flop is given one of its states by `.ic`, and one `tran` follows with the default solver. If the operating point is not found the run fails and says so.

- **The bias block's `op` can find another DC solution.** In the first mismatch sample of bench `spur` at tt, a plain `op` of the bias block alone gave `vbn` 0.383 V and the diode node `xa` 0.520 V, where the block powered up from a supply ramp in the same sample settles at 0.451 and 0.731 V. The gain deck, held at that point by `.ic`, stayed there and read -78.64 dBc in band 6 at trim 14 with a Kvco of 530.7 MHz/V. `bias_op.sp` now powers the block up, and both samples then read -84.80 and -84.67 dBc in band 7 at trim 10. At the nine conditions of the start table the two forms agree to six digits. With that sample's mismatch the reference has a second DC state, with the diode node about 0.2 V low, which Newton reaches from the guess of a plain `op`. A power-up from zero does not reach it. Whether that state is stable, and whether the start-up detector on `xa` can leave it, was not traced. Bench `buffer` still takes its bias point from a plain `op`.
- **A start line on a missing node is only a warning.** A first state file for the ten-cycle deck put the `xcore` prefix on only the first node of each `.ic` line. ngspice printed "IC on non-existent node ..., ignored" and went on, so the deck's operating point failed with most latches free. Every script of the three benches now fails when a log holds that warning.
- **`.ic` does not act in `op`, `dc`, `ac` or `noise`.** The pump deck and the noise decks, whose analyses are of those kinds, take the bias point as node sets, and the divider's noise deck takes it as node sets for those passes and as `.ic` for its slope transient. The filter deck, which holds two bias blocks and runs only `op` and `ac`, was left as it was and found its point in every run.
- **The oscillator's pushing read no push with the bias point held.** The ISF deck of bench `blocks` first took the bias point as `.ic`. Its pushing runs add 1 µA into `vbg` and read the frequency 3.2 ns later. `.ic` held `vbg` at the unpushed value through the operating point, and the 5 pF node had not moved by the read, so the push read -2.52e8 Hz/A against 1.37e10 Hz/A with the bias point as node sets (tt, hand runs in one run folder). Through the model that took the bias block's part of the jitter estimate at tt from 0.150 to 0.008 ps and the oscillator's own flicker part from 0.10 to 0.076 ps. The deck now takes the bias point as node sets, because its own push must be in the operating point. Bench `blocks` at tt then gives a jitter estimate of 0.267 ps (bias 0.150, oscillator 0.102, pump 0.181, filter 0.076), 0.237 ps at slow and 0.233 ps at fast (model, estimates, Loop runs, "Bench `blocks` on the final tree").

## Bandwidth where the band search leaves the loop (model, trim table)

Figures are the model's, on the parameter files that bench `blocks` wrote from the schematic blocks and the extracted tank (runs in Loop runs, "Bandwidth at the search's lock points").

- **The rows were taken where the search seldom leaves the loop.** The trim table set each band's loop gain where the band locks in the middle of the monitor's window at tt, and the rows were taken at 41 cold starts 0.25 MHz apart. The search keeps a band whose count reads 256 at the park voltage (0.600 V) while its frequency there is up to one count (about 23 MHz) under the target, so the loop can lock as high as the monitor's upper tap (0.670 V at tt), where the window check does not step and band 10's gain has fallen from 338 MHz/V at 0.56 V to 251 MHz/V. Over every reference from 195 to 205 MHz in 10 kHz steps, with each trial count one high or one low, the tt file gave 2.875 MHz in band 10 at 196.94 MHz (trim 6), under `bandwidth_low`.
- **First fix: the trim for each band's own lock points at tt.** Each band's trim chosen for the worst of its search lock points at tt gave 3.54 to 4.91 MHz at tt, but 6.47 MHz at fast in band 11 (trim 5 to 10). Not kept.
- **Second fix: the same over the three corners.** Chosen over the lock points of tt, slow and fast together (table 3222_78ab_dfff_ffff), the three corners held (3.17 to 4.40, 3.85 to 4.94 and 3.58 to 5.73 MHz), but slow transistors with low R and C fell from 2.09 to 1.88 MHz in band 12 (trim 4 to 2), over a tenth worse than the table in place at a case already missed there. Not kept. The same rule over the nine files of corners and crossings together gave 2.71 MHz at tt.
- **Fix.** Of the trims that keep a band's lock points at the three corners 5% inside 3 to 6 MHz and 0.1 dB under 1.5 dB of peaking, the table takes the one whose worst lock point over the corners and the six crossings is nearest 4.24 MHz (table 3455_78ab_ccdd_ddbd, trims 3 to 13). The corners give 3.16 to 4.33, 3.46 to 4.47 and 3.58 to 5.73 MHz with at most 1.36 dB; at the four crossings already missed, each figure is better than with the table it replaced on the same points, except the greatest bandwidth at fast process, 125 C and 1.14 V over the calibrated cold starts (8.17 to 8.30 MHz).
- **The loop benches ran tt at a trim that calibration never chose.** Their presets held band 7 at trim 10 at tt while the table held 12 for that band since fc9cd35, so bench `loop` judged the lock error at a pump current 7% under the loop's own. The presets now read the band's trim from `rtl/trim_table.svh`. On this table (band 7 at trim 12, band 3 at 13, band 12 at 5), bench `loop` gives 27.55 ps at tt where trim 10 gave 32.79 ps, and 18.33 and 22.79 ps at slow and fast.

## A reset held from power-up left the logic unknown (logic, reset test)

Figures are from the Icarus reset test and bench `logic` on the model (`signoff sim signoff/tilesynth.toml logic`), and from `flow/run.sh`.

- **The logic clock had no known phase through such a reset.** The ref/2 divider had no reset and took its phase from an edge of `rst_n` seen on the reference. With `rst_n` low from the first reference edge it saw no edge, so in simulation the logic clock stayed X for the whole reset, and band, trim, `en`, `out_half`, CTRL and the sequencer never took their reset values. The reset test dropped `rst_n` 200 ns after the clocks started, so it never saw this. With `rst_n` low from time zero it counted 24 unknown bits after the release (an event at time zero) and 169 (no event at all, where `park`, `pfd_clr`, `guard` and `out_en` stayed X too). No divider of the reference alone can be known in that case: with `rst_n` constant, its two phases are two equal starts of one machine, so the logic clock must come from the reference itself while the reset is held.
- **Fix.** `ref_clock_divider` resolves `rst_n` on two rising reference edges and retimes it onto a falling edge; that select gives the logic the reference itself while the reset is held, with the ref/2 flop held low, so the select moves only with both inputs low. The reset test runs the three starts of the reset and gives 0 unknown bits at each.
- **The gate's time-out halved in the reset.** Counted in logic cycles, it ran out after 16.5 cycles of ref/2 in bench `logic`'s case `divider_stop_reset` (bound 32 to 33). It now counts reference periods, two a cycle at ref/2 and one on the reference, and gives 32 cycles.
- **The flow did not repair the reference-rate paths.** The clock tree builder stops on a second clock on one pin (CTS-0114), so the reference-rate clock was first added only in the timing sessions: the sequencer's paths to `count_start` missed by 0.207 ns at slow. The flow now adds that clock after the tree (`POST_CTS_TCL`), and its repair after global routing meets it with 0.59 ns at slow; worst setup slack 0.405 ns at fast, hold 0.062 ns.

## Bandwidth at the loop's lock point (model, pump, trim table)

Figures are the model's, on the parameter files that bench `blocks` wrote at the three corners and six crossings from the schematic blocks and the extracted tank, one set for each attempt (Loop runs, "Bandwidth at the loop's lock point").

- **The rows took the detector's gain where the loop never locks.** The gain was the curve's chord about zero error, and the point at zero was passed over because it holds only the offset. But the offset adds its charge to every pulse pair, so the loop locks where the curve's charge cancels it, 7 to 18 ps early over the corners and crossings on the files of the earlier pump, where the curve is flatter: 2.37 against 2.56 at tt and 2.07 against 2.44 at slow process, -40 C, 1.14 V. The trim table (chosen with 5% to spare on the gain at zero) and the noise estimate used the same gain. The `step` test did not see it: it compares a 40 ps step with the continuous loop within 5% of the step, on a curve of one slope with no offset, where the two gains are the same. Taken at the lock point, the rows on that table gave 2.917 MHz at tt, 2.908 at slow and 2.627 at slow process, -40 C, 1.14 V.
- **Fix of the measure.** `DetectorCurve` takes the offset, finds the lock point and gives the chord between the innermost points at least 1 ps either side of it. A model test steps the event-driven loop 3 ps about the lock point of a curve of slope 1.5 there and 2 about zero: it follows a linear loop that keeps the reference's sampling at the chord's gain within 0.48% of the step, rms, against 1.04% and 1.21% at 5% less and more gain. The continuous loop of the older test reads the gain about 1.5% high at 3 MHz on 200 MHz, too close to a 5% error to tell it.
- **First attempt: trims alone.** Chosen with the new gain, the table held tt, slow and fast, but band 0 at slow process, -40 C, 1.14 V gave 2.84 MHz at trim 15, the top of the pump's range (67 to 140 µA at tt).
- **Second attempt: 4.5 fixed units, quarter-unit step (86 to 159 µA at tt).** The corners held with 5% to spare, but at that crossing the curve measured at trim 8 with more current was flatter (gain 1.94), and band 0 gave 2.64 MHz at trim 11 and 3.03 MHz at trim 15.
- **Third attempt: weights of 0.35, 0.7, 1.4 and 2.8 units.** The 11.2 µm PMOS of 1.4 units carried 0.7 of its share, so UP fell from trim 3 to 4 and from trim 7 to 8, and UP and DN were 11% apart at trim 8. Not kept.
- **Fix.** Four fixed units and weights of 0.5, 1, 2 and 4 units, each of the unit device or, for the least bit, one half unit (75 to 217 µA at tt, UP and DN within 1.6%, monotonic). The trim rule keeps to trims 1 to 14 where the corners allow and counts the crossings held with 5% to spare before the distance over all, since crossings that no trim holds had pulled band 0 off the trim that holds slow process at -40 C. Table 1122_3456_6777_7778 (trims 1 to 8): 3.016 to 4.193 MHz at tt, 3.788 to 4.866 at slow, 3.579 to 5.827 at fast, 3.248 to 4.058 at slow process, -40 C, 1.14 V, and typical process at -40 C now held too (3.066 to 4.175).
- **Still open.** In bands 7 to 11 no trim holds tt and fast together with 5% to spare: with this pump the detector's gain at the lock point is 2.29 at tt and 3.38 at fast, since fast locks 4.8 ps early, on the curve's steepest stretch. The table balances those bands between the two, which leaves `bandwidth_low` 0.5% of margin at tt (band 11, 195.7 MHz) and `bandwidth_high` 2.9% at fast. The model takes one curve, measured at trim 8, for every trim, and between the three pumps the gain at the lock point moved by 3 to 13% at each corner as the current at trim 8 changed, so the margin rests on that one curve.
- **`model_agreement` missed at slow with the kept pump.** In the sign-off run of 1e07c8c the model's phase step at slow differs from the settling run on transistors by 23.0% of the step (limit 20; 17.3% with the earlier pump). The model's band 3 curve puts 6 GHz at 0.652 V, where the core on transistors locks at 0.572 V with about a fifth more gain; with the curve moved to the core's lock point the same step gives 15.0%. The pump raised that band's loop gain from 6.75 to 7.5 units, which made the curve's error show. Not mended here: the row stands in `signoff/pending` until the oscillator curves agree with the loop's own fit.
- **The planted pump fault, ported at one of four units, was not caught.** With the pump at 0.25 to 0.74 of its current the model's loop did not lock at tt and fast, so bench `blocks` stopped with an error there, and signoff counts a fault as caught only when a row goes from pass to fail with a value. The fault at half the fixed mirrors, as it was on the earlier pump, is the fault entry; the one-unit case stays as a listed miss.

## The model's oscillator curves away from the core's (benches `osc`, `blocks`, `loop`)

Figures are from hand runs of the oscillator deck at band and Vctrl fixed, 12 ns each, frequency over 6 cycles from each whole ns (schematic blocks, extracted tank; Loop runs, "Oscillator curves on the buffer's own load"), and from bench `loop` at slow.

- **The curves stood on a load the core does not have, and the loop decks drove the bank code harder than the logic does.** `model_agreement` read 23.0% at slow in the sign-off run of 1e07c8c: the model's band 3 curve put 6 GHz at 0.652 V, the core's fit at 0.572 V. The oscillator bench loaded the tank with a fixed 67 fF a side for the output buffer, fitted once at tt. The buffer itself loads the tank less as the swing grows, by a different amount at each corner: it runs 13 to 17 MHz above the stand-in in bands 0, 5 and 7 at tt, 16 to 25 MHz in bands 0, 3, 5 and 7 at slow and 5 to 7 MHz in bands 3, 5 and 7 at fast, and 4, 9 and -1 MHz in band 12. The loop decks also held the bank code through 100 Ω, which keeps the bank switches' gates still at the tank's rate: band 7 at tt and band 12 at fast ran 13 and 14 MHz under a kit logic cell's drive. The two cancelled at tt and added at slow and fast. The core's gate bias still moves the frequency by 0.4 to 3.8 MHz between the bench's read window and 10 ns, the same on either load.
- **Fix.** The oscillator deck fits its stand-in to the buffer at each corner. At bands 3, 7 and 12 in the middle of the window it runs the buffer itself once and the stand-in at 67 and 50 fF, and takes the capacitance where the stand-in meets the buffer's frequency (55.8 to 61.1 fF at slow, 58.6 to 64.3 at tt, 61.9 to 67.7 at fast); the other bands take it on a line in their code. The bank code comes from kit logic cells in the oscillator deck and in the loop decks, and the loop's oscillator fit has the filter's C3 on Vctrl. A project row, `curve_agreement`, holds the model's 6 GHz point within 10 mV of the core's fitted one in the loop's preset band. Bench `loop` at slow (band 3, trim 7) then gives 3.8 mV and `model_agreement` 11.1%; the figures of the rows at every corner are in Loop runs, "Sign-off run of 0828c61".
- **The fit's run on the buffer stopped at fast, and the fits filled the sign-off run.** In the sign-off run of 0828c61 the fit's run on the buffer in band 3 at fast stopped on a too-small step at vctrl with the 3 ps step; the deck ran it again at 2 ps and printed every figure, but signoff voids a run that holds an ngspice error, so the five rows of bench `osc` at fast gave no value. Taking 2 ps for every fit run moved band 3 at fast to 63.3 fF against 61.9, and the buffer's run alone at 2 ps moved band 7 to 62.5 against 63.9 fF, about 2 MHz against the lanes' 3 ps and the loop's 3.3 ps fit, so neither was kept. Every bench that read the curves (`osc` in two configurations, `blocks`, `loop`, `drift` at two temperatures) also fitted again at every corner, six sets of three fits a corner, each with a run on the buffer itself; the run took 120 minutes and 887 CPU minutes, and the next one ran out of CI's time.
- **Fix.** The fits are made once for each set of conditions by `make osc-standin` (bench `standin`, the deck's fit mode; the retried run at fast is kept there, as bench `blocks` always kept such runs) and committed as `benches/lib/standin.txt`, with its generator named; benches `osc`, `blocks`, `loop` and `drift` read the row of the corner's process, R, C, VDD and temperature and fail on conditions the table lacks. Bench `osc` is a command for that reason (`benches/osc/run.sh`), in both configurations. The fits equal the ones the benches made before, to the printed digit, and bench `osc` at fast, `blocks` at slow and `drift` at fast give the figures of the run of 0828c61 (Loop runs, "Stand-in fits kept in a table"). `curve_agreement` fails if a row goes stale against the core. Under that run's load the divider deck of `signoff/rc_crossings.toml` at fast transistors with high R and C also ran out of its 30 minutes; it has 60.
