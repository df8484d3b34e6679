Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan, and fixed as each finding says. A second reading of the plan and the specification added cases 10 to 12, and case 13 came from the filter design. Cases 14 to 26 came from a review of the first closed loop's netlists and sign-off logs and from bench runs at the cross corners, cases 27 to 29 from the drawn tank, cases 30 to 42 from a review of the logic, the model and the drawn tank, cases 43 to 46 from the block benches at the crossings, cases 47 to 50 from a review after the flow, the spur bench, the crossings and the tail filter, case 51 from the model's band search at every reference, case 52 from a reset held from power-up in simulation, case 53 from the documents read against the benches, case 54 from the model's own phase step about the lock point, and case 55 from the model's phase step at slow. This table is kept with the design: a case whose test comes with a later part names that test, and the part stands in ``signoff/pending`` until it exists.

Severity is *serious* where a row of the specification fails as planned, and *moderate* where the chip misbehaves in a way that no row catches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The first filter (R1 7 kΩ, C1 36 pF, C2 1.2 pF, R3 5 kΩ, C3 1 pF) loads the pump node with C3 through R3, so the second pole falls near 10 MHz and the loop sits on 1.48 dB of peaking at nominal gain. At the fast corner no gain meets both 6 MHz and 1.5 dB.
     - serious
     - Refitted filter R1 6 kΩ, C1 72 pF, C2 2.4 pF, R3 5 kΩ and 0.5 pF at Vctrl, of which about 0.15 pF is varactor, monitor and wire. Built in ``spice/lpf.spice``.
     - Filter impedance from bench ``lpf`` at every corner (schematic). Rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` need the loop model (pending).
   * - 2
     - A trim table filled at each band's own frequency mis-trims every corner by the cube of the bank's shift, so the loop gain spans 0.72 to 1.37 instead of ±5%.
     - serious
     - The table holds, for each band, the trim for its gain where it locks near 6 GHz. The remaining spread (0.73 to 1.35) is budgeted in the filter design.
     - Bench ``osc`` prints each band's gain near 6 GHz and its spread at every corner (schematic). The table and the rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` need the logic and the model (pending).
   * - 3
     - The reference stops while locked. The PFD holds DN until the watchdog flags the loss 10 to 20 ns later, Vctrl falls by up to 0.6 V and the frequency moves by 2 to 3%, so ``holdover`` fails.
     - serious
     - While ``guard`` is high the PFD tri-states the pump once UP or DN has been high for about 1 ns, until the next reference edge.
     - Bench ``pfd`` row ``guard_delay`` at every corner, and the deck ``benches/ref_stop.sp`` (``make ref-stop``, result in ``doc/runs.md``). Row ``holdover`` needs the model (pending).
   * - 4
     - One write enables the output and halves the rate. The gate opens before the select has moved to the 3 GHz path, and one to four 83 ps pulses leave the buffer.
     - serious
     - ``outbuf`` opens its gate only after its select has switched. The logic also applies a rate change first and opens the gate two logic cycles later.
     - Row ``runt_free`` (bench ``buffer``, which drives the combined write) at every corner and under mismatch. The order in the logic needs the logic bench (pending).
   * - 5
     - The reference stops while locked. The logic clock stops with it, so LOCK and STATUS freeze high, and at power-up with no reference LOR keeps its reset value.
     - moderate
     - LOR resets asserted and falls after four watchdog periods with edges. The LOCK pin is lock AND NOT LOR, formed outside the ref/2 domain.
     - Logic bench cases "no reference at reset" and "reference lost while locked", and the reset test in Icarus (pending).
   * - 6
     - ``rst_n`` falls while locked with the output on. The bank switches at once, before the gate has closed through its CML retiming.
     - moderate
     - ``rst_n`` gates the output, parks Vctrl and tri-states the pump at once. Band, trim and enable take their reset values two logic cycles after the gate has closed.
     - Logic bench case "reset while locked" (pending).
   * - 7
     - Slow corner, 205 MHz reference: band 0 covers 6.15 GHz but counts 254.6 of 256 at the parked Vctrl, so every trial bit is rejected and the search fails.
     - moderate
     - An end band is kept when its count is within 3 of 256, and a real failure is left to the acquisition time-out.
     - Rows ``cold_start`` and ``reference_return`` at 195 and 205 MHz at every corner, and a logic bench case at each end band (pending).
   * - 8
     - The search leaves Vctrl anywhere from 0.42 to 0.78 V against a pump window of 0.35 to 0.80 V, so drift after calibration can push the pump out of its window.
     - moderate
     - A monitor (``spice/vmon.spice``) compares Vctrl with 0.40 and 0.60 of VDD, and the logic steps the band once towards the centre after the first settling.
     - Bench ``vmon`` trip points at every corner (schematic). The model's cold start and a logic bench case near the window's edge (pending).
   * - 9
     - A window of 32 reference periods counts 32 edges for any error under ±2.5 ns, so LOCK rises with 68 to 161 ps of error left.
     - moderate
     - Two kit flip-flops in the PFD sample UP or DN after each reference and divider edge (``lock_hit``), and a hit marks the window bad.
     - Bench ``pfd`` rows on ``lock_hit`` at every corner (schematic). Rows ``cold_start`` and ``reference_return`` need the model (pending).
   * - 10
     - At zero phase error UP and DN rise one clock-to-Q after the edge and fall after the reset delay, 0.30 to 0.40 ns after it. A ``lock_hit`` sample at 0.3 ns reports a hit every cycle, so LOCK never rises, and no row measures the threshold.
     - serious
     - The sampling delay is set from the measured end of the UP/DN pulse at the slowest corner plus the intended threshold. The threshold for both signs and the guard delay are measured on transistors at every corner.
     - Bench ``pfd`` rows ``lock_hit_zero``, ``lock_hit_lead``, ``lock_hit_lag`` and ``guard_delay`` at every corner (schematic). Feeding the measured threshold to the model comes with the model (pending).
   * - 11
     - A band chosen at -40 C with Vctrl at the top of the acceptance window runs out of the pump's window when the die heats to 125 C.
     - moderate
     - See ``doc/runs.md`` for the oscillator's measured drift. A row that keeps the code found at one temperature and moves to the other is still open.
     - Pending row ``temperature_drift``.
   * - 12
     - In lock the divider edge and the logic's sampling instant coincide, so a window of 16 cycles can read 31, 32 or 33 edges with a perfect lock, and LOCK toggles.
     - moderate
     - The lock detector accepts 31 to 33 edges a window, since ``lock_hit`` already catches slips. A logic bench case jitters the divider edge across the sampling instant.
     - Logic bench case (pending).
   * - 13
     - The park divider of about 0.05 mA has a 6 kΩ Thevenin resistance, so with R1 it parks C1 with a time constant near 860 ns, and the first band count starts before Vctrl has reached VDD/2.
     - moderate
     - The divider sits on C1 itself at 0.52 kΩ and draws about 0.6 mA only while parked, nothing once the switch opens. This departs from the plan's 0.05 mA for the filter.
     - Row ``park_settle`` (bench ``lpf``, every corner, schematic).
   * - 14
     - With the rppd-referred pump (VDD/4 across rppd), Icp·R1 follows VDD (0.93 and 1.08 of typical at slow and fast), the oscillator's gain at 6 GHz follows the process, and with the 20 µA trim step the best trim table leaves the 3 to 6 MHz window no margin.
     - serious
     - The pump is referred to a Banba reference on pnpMPA diodes across rppd, so Icp·R1 is 0.98 and 1.02 of typical at slow and fast (bench ``cp``). The model takes the detector's measured charge curve, whose slope near lock is 2.5 to 3.5 times the pump's DC current, so the pump has 3.5 fixed units and a trim step of a quarter unit (about 67 to 140 µA, 4.7 µA steps at tt). The trim table and the bandwidth rows follow case 51. The gain count of finding 24 is not built.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` (bench ``blocks``, model, every corner), with their margins printed. Model runs at the cross corners: ``make model-crossings`` (``doc/runs.md``).
   * - 15
     - ``benches/cp.sp`` and ``benches/osc.sp`` took 20 µA from an ideal source, so the model would be fitted to currents the ``bias`` block does not give at slow and fast.
     - serious
     - Every deck that feeds the model or a row takes its bias from the ``bias`` block: ``cp``, ``osc``, ``vmon``, ``buffer`` and the decks of bench ``blocks``.
     - Bench ``blocks`` (its netlist holds ``bias``), benches ``cp`` and ``osc`` at every corner.
   * - 16
     - A band's lock point rises with temperature, so a band accepted at one end of the temperature range can leave the pump's window at the other.
     - serious
     - The monitor's taps are referred down from VDD by a drop that shrinks with temperature (half a Vbe of an npn13G2 over rppd, plus a flat part from ``vbn``), about 0.44 and 0.35 mV/K. With the tail on the reference the 6 GHz points move 25 to 86 mV from -40 to 125 C on the schematic tank. On the extracted tank, whose gain is lower, they move 54 to 57 mV at slow and 81 to 96 mV at fast, and the least margin at fast falls from 13.0 to 3.0 mV (``doc/runs.md``, Tank settled, drawn and back in the loop).
     - Project row ``temperature_drift`` (bench ``drift``, oscillator curves on the extracted tank and taps at -40 and 125 C, judged by the model, every corner).
   * - 17
     - The top bands swing each tank node 1.5 to 1.7 V peak-to-peak around VDD, over the rating of the 1.2 V devices, and nothing measures it.
     - serious
     - Bench ``osc`` prints the largest gate-source, gate-drain and drain-source voltages of the core, tails, varactors, bank switches and bank bias devices. The off cells' nodes swing around their bias, and held at VDD they put 1.65 V (tt) and 1.73 V (fast) on the switches' and pull-downs' gate oxide and up to 1.71 V across the pull-downs. They are now held at half the supply from an rppd divider inside the tank. On the extracted tank the largest gate voltage is then 1.39, 1.20 and 1.56 V and the largest drain-source voltage 1.03, 0.93 and 1.13 V at tt, slow and fast, both set by the top band's swing (the varactor's gate and the core).
     - Project rows ``device_gate_voltage`` (at most 1.65 V, the SG13G2 Process Specification's rating of its thin-oxide MOS, sections 2.1 and 2.2) and ``device_drain_voltage`` (at most 1.5 V, the maximum drain-source voltage in the kit's model library for these devices), bench ``osc`` on the extracted tank, every corner.
   * - 18
     - The enable and rate synchronisers were 6 GHz latches clocked by the tank's sine, so 2 of 10 mismatch samples held the output near zero for about 400 ps, and the buffer bench drove a 0.35 V stand-in where the oscillator gives 0.3 to 0.8 V a side.
     - serious
     - ``en`` and ``half`` are resolved in kit flip-flops on the CMOS divider output and retimed one divider cell at a time up to the ring. The bench drives the tank's least and greatest swing at twelve write phases, with power-up and reset cases, and a row holds the output swing.
     - Rows ``runt_free``, ``runt_free_mismatch`` and ``output_swing`` (bench ``buffer``, every corner, ten mismatch samples at tt, schematic). The first tank latches open in the half cycle after the divide-by-2 data settles, which removed the runts at fast, and the ring's loads and the output stage were resized for the 0.3 V tank at 125 C (``doc/failures.md``, Output buffer at the oscillator's real swing).
   * - 19
     - The planted select-phase fault cannot be caught, because the logic never changes the rate with the gate open.
     - moderate
     - Kept as a listed miss, remade for the retimed buffer (42.5% at tt on the present buffer). The second circuit fault is a ``bias`` block without its reference's start-up kick.
     - ``[[fault]]`` on ``bias_startup`` (``tests/faults/bias_startup.patch``), and the logic bench's check that ``out_half`` changes only with the gate closed.
   * - 20
     - The varactor channels ripple Vctrl by about 85 mV at 12 GHz, and the oscillator bench had no C3.
     - moderate
     - The oscillator bench has the filter's C3 on Vctrl behind R3. With it the channels ripple Vctrl by 26 to 110 mV peak-to-peak (bands 0, 8 and 15 at tt, schematic), and against Vctrl held from a 5 Ω source the curves move by -9 to +9 MHz. That ripple is the loop's too, since the loop has the same C3 on the node, so the curves are taken with it. 150 fF of C3's 351 fF now sits in the tank beside the varactors, so that their 12 GHz current returns inside the cell and not through the wire to the filter, which keeps 0.20 pF.
     - Bench ``osc`` with the filter's R3 and its part of C3, on the extracted tank; the hand runs in ``doc/runs.md``.
   * - 21
     - Taps fixed in volts or in plain fractions of VDD cannot hold the acceptance window at both supply ends.
     - serious
     - Taps referred down from VDD with a temperature slope (finding 16). Their drops move 5 to 6 mV from 1.14 to 1.26 V. The band step stays near 0.17 V at slow on the extracted tank (0.170 V hot, 0.229 V cold between bands 2 and 3).
     - Row ``temperature_drift`` at every corner on the extracted tank, and bench ``drift`` at the supply crossings (``doc/runs.md``).
   * - 22
     - With ``en`` resolved on divider clocks, a ring that powers up open sends pulses before the path moves, and on reset band, trim and ``en`` can change before the gate has closed.
     - serious
     - A static kill on the ring, held while the bias enable is low and released on the third divider edge after it rises; a gate-closed acknowledge (``gate_closed``) to the logic, which changes band, trim and ``en`` only two logic cycles after it.
     - Bench ``buffer`` (power-up and reset cases, ``output_powerup``, ``output_kill`` and ``ack_margin_ns``), and the logic bench's reset cases.
   * - 23
     - A constant-gm pump, mostly a temperature term, against the varactor's process term reaches a loop gain of 1.37 on fast transistors at 125 C and 0.75 on slow ones at -40 C.
     - serious
     - The pump is not referred to the constant-gm core (finding 14). The reference current moves about -150 ppm/K at tt.
     - Benches ``bias``, ``cp`` and ``osc`` at the cross corners, and ``make model-crossings`` (``doc/runs.md``).
   * - 24
     - A gain count at two park levels on the divider output moves only 4.5 to 7.7 counts, too coarse to trim.
     - moderate
     - Not built: the spread is carried in the bandwidth rows' margins instead.
     - Rows ``bandwidth_low`` and ``bandwidth_high`` with their margins.
   * - 25
     - An enable written together with a rate change near a divider edge can resolve ``en`` one divider period before ``half``.
     - moderate
     - ``en`` has one flip-flop more than ``half`` on the CMOS divider clock.
     - Bench ``buffer``, the combined write at twelve phases.
   * - 26
     - The oscillator's tails were 225 units of the constant-gm current, which moves 2.4:1 between the cross corners, and the swing, gain and lock point followed it.
     - serious
     - The tails take their current from the Banba reference (``vbg``), 17.5 to 23.0 µA a unit over the corners and cross corners (bench ``bias``).
     - Bench ``osc`` with the ``bias`` block at every corner and its crossing runs (``doc/runs.md``), and row ``temperature_drift``.
   * - 27
     - The extracted tank tunes 225 to 260 MHz lower at the top of the range than the schematic, from about 80 fF of wiring a tank node and the switch fingers' coupling in the off cells, so ``range_high`` fails at slow (5.941 GHz).
     - serious
     - The coil is made 0.922 nH at the same Q, which puts the extracted tank at 5.430 to 6.177 GHz at slow and 5.819 to 6.476 GHz at fast. The trim table and the loop presets were taken again from the extracted tank's curves.
     - Rows ``range_low``, ``range_high`` and ``band_overlap`` (bench ``osc`` on the extracted tank, in ``signoff/tank.toml`` and ``signoff/tilesynth.toml``).
   * - 28
     - Magic writes each finger of the drawn tank as its own transistor, so every oscillator deck runs about ten times slower than on the schematic, and it counts the varactors' diffusion twice.
     - moderate
     - The simulated netlist is Magic's with parallel fingers merged into instances with m and each varactor source given its drain's area (``layout/merge_fingers.py``). On band 0 at tt it reads within 0.2 MHz of Magic's own netlist.
     - signoff's ``pex`` check of the project's netlist against the schematic and Magic's capacitance, and the hand comparison in ``doc/failures.md``.
   * - 29
     - A bank bit drawn one unit short would pass every oscillator row while shifting the band plan.
     - moderate
     - The planted fault ``tests/faults/bank_msb.patch`` draws the MSB with seven units.
     - ``[[fault]]`` in ``signoff/tank.toml``, caught by LVS (XS3 at W=336 against 384).
   * - 30
     - Any lock at tt: the oscillator's tail gate is fed straight from the bias block's four-unit diode, so the 1:225 mirror multiplies the reference's noise, which gives 1.11 of the 1.13 ps jitter estimate.
     - serious
     - A block ``tailbias`` inside ``vco``: 330 kΩ of rppd and 9.5 pF of MIM, corner 30 to 42 kHz with the tails' gate, bypassed by an 8 µm NMOS (with a half-size dummy) while ``park`` is high, that is from reset through the bias wait and the whole band search. The noise decks hold the tails' gate, so the bias block's part is taken behind the filter. The estimate at tt fell from 1.13 to about 0.2 ps.
     - Rows ``jitter`` and ``jitter_stretch`` at tt and the project row ``jitter_corners`` at slow and fast (bench ``blocks``, model, estimate, with each source printed); ``tail_settle_ns`` and the error at the first count in bench ``bias``.
   * - 31
     - Every lock and phase step: the detector's pulses are only partly formed near zero error, so its charge per ps is 2.5 to 3.5 times the pump's DC charge there and 1.2 to 1.4 beyond 30 ps, and the bandwidth rows hold only through that factor. On fast transistors at 125 C and 1.26 V the model gives 6.35 to 8.20 MHz.
     - serious
     - Not mended. A detector with x2 flip-flops, a five-inverter reset delay and stiffer outputs brought its pulses to the rails at the pump's switch gates (overlap 5.9 to 7.8 times their slowest edge), but near zero error the lagging pulse is about 8 ps longer than once one flip-flop leads, because the C-element's NAND2 sees both inputs rise at once. That change of width within a few ps of zero kept the slope near zero at 1.5 to 2.2 times the DC current at tt, and the slope at ±100 ps at 0.38 to 0.51 of it. With the pump at 206 to 489 µA every band took trim 0 with too much loop gain; at 94 to 375 µA the same few fC weighed more against the current (slope near zero up to 7 times the DC current at trim 0), and bench ``blocks`` at fast gave 5.54 to 8.70 MHz and 1.54 dB of peaking. That detector and pump were withdrawn, and the design keeps the earlier pair. The detector deck and the model that read curves at trims 0, 8 and 15 and two output voltages went with them. A second build found and mended the detector's own part: the node behind the NAND3 crept for 300 ps so an older pulse ended later, the second flip-flop saw a load that depended on the first, and the flip-flops' reset raced the pulse end; with a stiff NAND3 and first stage, the reset and guard on Q_N and the reset after the pulse end, the pins' width difference follows the error within 2%. Its curves at 0.42 V then met the row (0.91 to 0.99 at tt and fast), but at 0.78 V the dump buffer's memory of the walk's earlier cycles gave 0.74 at tt and 1.29 at fast, and bench ``blocks`` at fast gave 2.55 MHz and 1.68 dB, so it was taken out too (commit 1cf58ab).
     - Project row ``detector_linearity``, which comes with the detector that meets it; listed in ``signoff/pending`` with the attempts (``doc/failures.md``, "Detector and pump at 200 to 500 µA" and "The detector's slope near zero: a second build, also withdrawn").
   * - 32
     - Slow corner, band 3: bench ``osc`` puts 6 GHz at 0.621 V on its 67 fF stand-in load read from 2.5 ns, and the loop bench's fit on the real buffer and divider at 0.528 V.
     - serious
     - The stand-in is fitted to the buffer itself at bands 3, 7 and 12 for each set of conditions (``make osc-standin``, kept in ``benches/lib/standin.txt``), and the bank code comes from logic cells (case 55); parameter files, trim table and drift row taken again. The read window is kept: the gate bias moves the frequency 0.4 to 3.8 MHz more by 10 ns, on either load.
     - Project row ``curve_agreement`` (10 mV at every corner, bench ``loop``).
   * - 33
     - After lock the die's drift may take Vctrl to within 17.5 mV of the pump's window, where the model gives 2.18 MHz and 1.59 dB in band 10 at tt.
     - serious
     - Planned: the loop gain held over the whole window (a pump trim that follows Vctrl while locked, or a flatter varactor gain). Not built yet.
     - The bandwidth and peaking rows over every Vctrl the drift row allows, when built.
   * - 34
     - A reference step from 195 to 205 MHz while locked: the model relocks at Vctrl 2.02 V, because its pump and curves have no bounds; a guarded lone UP pulse loses its pair's overlap charge.
     - serious
     - Planned: the pump's current against its output voltage and the oscillator's curves towards the rails bound Vctrl in the model; the guard state re-evaluated on divider edges. Not built yet.
     - Logic bench cases of a reference step while locked, and model tests on the bound and the guard, when built.
   * - 35
     - Bands 0 to 3 sit at trim 15 at tt, and the slow corner locks in band 3 at trim 15.
     - moderate
     - Not mended: it goes with finding 31's pump, which was withdrawn; bands 0 to 4 sit at trim 15 in the table taken again at tt. ``make model-crossings`` ran on 98bba84: bands 2 to 5 lock at trim 15 at typical process at -40 and 125 C, and bands 0 to 6 at trims 14 and 15 at slow process, -40 C, 1.14 V (on a file whose lock-sampler entry was set in range); no crossing uses trim 0. At fast process and 125 C the bandwidth reaches 8.42 MHz, and at slow process, -40 C, 1.26 V the delay deck finds no operating point.
     - ``make model-crossings`` (bench ``blocks`` at typical process at -40 and 125 C and at the four crossings, with each locking band's trim), recorded in ``doc/runs.md`` ("Model crossings"); the misses stand under ``trim_range`` and ``crossings`` in ``signoff/pending``.
   * - 36
     - Fast process, 125 C and 1.14 V: the CML divide-by-2 stays at its balanced point, so there is no ``div_clk``, the search ends in ``cal_fail`` and the output stays gated.
     - serious
     - Mended with case 49: the divide-by-2's latch pairs are 16 µm and its data pairs 12 µm, and the delay deck that could not start with them now starts by the one method of case 48. ``divider_range`` is met at 0.2 V a side at every corner and crossing.
     - Rows ``divider_range_hot`` and ``divider_range_cold``, and ``divider_range`` in ``signoff/rc_crossings.toml``.
   * - 37
     - The buffer bench drives its tank stand-in as an amplitude, so its least case is 0.6 V peak-to-peak a side against the oscillator's 0.34 V at slow; the power-up row takes a signed maximum; several measures are not reset.
     - moderate
     - Planned: the least and greatest swing of the bands that can lock, from bench ``osc``, as peak-to-peak a side; the power-up figure as a magnitude; every measure reset. Not built yet.
     - Rows ``runt_free``, ``runt_free_mismatch``, ``output_swing`` and ``output_powerup`` on the new drive, when built.
   * - 38
     - Slow process, 1.26 V, -40 C: a 6 GHz gain run of bench ``osc`` stops on a too-small step at ``vctrl`` and the bench prints -59893.6 MHz/V.
     - moderate
     - Planned: the gain runs start as the band runs do, and a failed run prints no figure. Not built yet.
     - Bench ``osc`` at the four crossings (``make crossings``), when built.
   * - 39
     - The settling run's static error (22 to 26 ps at tt) was thought to judge the stand-in divider's edge.
     - moderate
     - With ``cml2cmos`` and ``div23_cmos`` on transistors the error moves by under 0.1 ps at every corner, since the stand-in already drives ``div_clk`` through the chain's output cell. Both the settling run and the divider fit (the real chain) now measure the 10 to 90% edges at ``div_clk``, and bench ``loop`` fails if they differ by more than 10% (67.1 and 55.2 ps against 68.4 and 54.7 ps at tt). The error is the detector and pump's zero-error charge (11 to 14 ps) plus the step's slow tail at cycle 90; 25.5 ps at tt with the edge check in place. Cutting that charge goes with finding 31.
     - Rows ``lock_typical`` and ``lock_corners`` (bench ``loop``) with the edge check, and the split in ``doc/runs.md`` ("Lock error of the settling run, split by source").
   * - 40
     - A reference back within 2 µs of LOR starts a full search at once, and the frequency moves 1.9 to 3.0% while the output is gated.
     - minor
     - Planned: relock in the held band from the held Vctrl first, and search only if that fails. Not built yet.
     - Row ``reference_return`` and a logic bench case, when built.
   * - 41
     - 190 and 210 MHz references lock in the end bands with nothing in the status.
     - minor
     - Planned: a status bit when the search ends on an end band with its count outside the band's window. Not built yet.
     - A logic bench case, when built.
   * - 42
     - On a machine also running another 8-core job, the buffer bench's single run at tt and at slow passed signoff's 30-minute time-out and the spec stage failed.
     - moderate
     - Bench ``buffer`` runs its deck in three parts at once (power-up, the write blocks at 0.3 V, those at 0.8 V with the reset), each under 350 CPU s, with every figure as before; the mismatch samples leave out the power-up part.
     - The sign-off run's time, recorded in ``doc/runs.md``.
   * - 43
     - Fast process, 125 C and 1.14 V: the open park switch leaks 461 nA into C1, a static current that the pump must cancel every reference cycle.
     - moderate
     - The park switch's header and footer are each two devices in series whose middle node is held at the far rail while open, at the same on-resistance. Bench ``lpf`` gives 8.9 nA there and at most 7.3 nA elsewhere, with ``park_settle`` unchanged.
     - Row ``park_settle`` and the leak figure of bench ``lpf`` at the corners and crossings (``make crossings``).
   * - 44
     - Slow process and -40 C: the lock samplers' delay cells slow less than the detector's gates, so the samplers hit at 10 ps (reference leading) and 0 ps (divider leading), and near lock nearly every window would be bad.
     - serious
     - Mended with case 47. Samplers clocked through a copy of the reset path met 50 to 300 ps at the three corners and the four crossings but left bench ``blocks``' delay deck with no operating point at fast. Samplers clocked by each detector flip-flop's own edge through five inverters gave 210 and 120 ps at slow process and -40 C and met every corner and crossing, but came with the detector of finding 31 and were withdrawn with it. The first of these is back in ``pfd``, and the delay deck now starts by the one method of case 48.
     - Rows ``lock_hit_*_cold`` and ``lock_hit_*_hot``, bench ``pfd``.
   * - 45
     - Slow transistors with low R and C: the output buffer's ring latches barely toggle at half rate and the swing is 208 mVpp. Fast transistors with high R and C: ring latch ``b`` is held low only by its kill device and the shortest pulse is 37.0%.
     - serious
     - Mended with case 50: at the real swings the longer loads give 534 mVpp, and a select pair in ring latch b gives 46.9%. The runt that this brought at slow process and -40 C is mended with case 50.
     - Rows ``runt_free`` and ``output_swing`` in ``signoff/rc_crossings.toml``.
   * - 46
     - Fast transistors with high R and C: bench ``osc`` stops on a too-small step at ``vctrl`` in bands 8, 10 and 11 at 0.35 V, so none of its rows is measured there.
     - moderate
     - No longer seen: bench ``osc`` on the tree with the one start ran every band there and met every row (range 5.439 to 6.152 GHz), with no change to its deck, so the cause was not traced. Finding 38's repair of the bench (a failed run prints no figure) is still open.
     - Bench ``osc`` at the crossings (``make crossings``).
   * - 47
     - Slow process and -40 C: the lock samplers hit at 10 ps (reference leading) and 0 ps (divider leading), so no window of the lock detector is good, LOCK never rises, the output gate stays shut and the sequencer ends in FAIL with ``cal_fail``, opening a loop that had settled.
     - serious
     - Each sampler is clocked from its own detector flip-flop's Q_N through a copy of the gates that end the pulse, then five margin inverters, so the sampling edge follows the pulse end at every corner. Bench ``pfd`` gives 70 to 210 ps (lead) and 69.9 to 160 ps (lag) at the three corners, the four crossings and both ends at 1.26 V, with the pulse path's reset width within 0.05 ps of the earlier detector. Bench ``blocks`` now runs at all four crossings and the model's cold start locks at each (Loop runs, "Model crossings on one start").
     - Rows ``lock_hit_zero_cold``, ``lock_hit_lead_cold`` and ``lock_hit_lag_cold`` (slow process, -40 C, 1.14 and 1.26 V) and the same three ``_hot`` rows (fast process, 125 C), bench ``pfd``; ``make model-crossings``.
   * - 48
     - Three sound changes (the divide-by-2 with its latch and data widths swapped, the copied-path lock samplers and the x2 detector flip-flops) were taken out because a deck of bench ``blocks`` or ``loop`` found no operating point with them, and each deck tried up to six solver settings at about 80 CPU s a failed one.
     - serious
     - Every deck of benches ``blocks``, ``loop``, ``spur``, ``divider``, ``buffer`` and ``pfd`` starts one way: clocks static at t = 0, the detector and buffer flip-flops held clear, every other latch given a state by ``.ic``, and the bias block's own operating point (run alone at the corner) as ``.ic``, then one ``tran`` with the default solver. Decks of ``op`` and ``noise`` analyses, and the oscillator's pushing runs, take the bias point as node sets. The solver probe and its ladders are gone. With both withdrawn changes back in, every deck found its point at the three corners, the four crossings and both ends at 1.26 V (144 starts, Loop runs, "One start for every deck").
     - The starts recorded in Loop runs; every bench run of the sign-off, where a deck that does not start fails its bench.
   * - 49
     - The divide-by-2 stops at 0.3 V a side at fast process, 125 C, 1.14 V and with slow transistors and low R and C, 50 mV from a dead chip. If it stops while locked, the watchdog freezes ``lor`` low, ``gate_ok`` never comes, and the sequencer waits in its trial state for ever with the output open, no ``cal_fail`` and no loss-of-reference flag.
     - moderate
     - The divide-by-2's latch pairs are 16 µm and its data pairs 12 µm, so the latch pair wins near a slow clock crossing: bench ``divider`` meets ``divider_range`` at 0.2 V a side at every corner and crossing (0.047 cycles at most) and at 0.15 V at slow, where bench ``osc`` gives the least band 0.168 V. In the logic every wait on the divider domain is bounded: from the trial band on the sequencer expects a divider edge at least every 16 cycles, the gate acknowledge gets 32 cycles and ``lor`` 128 cycles after ``en``. A bound that runs out while enabled ends in FAIL with ``cal_fail`` and FAULT bit 0, and drops ``en`` so the buffer's static kill ends the output. A divider that stops while locked raises both flags within 22 logic cycles (226 ns at 195 MHz).
     - Rows ``divider_range``, ``divider_range_slow`` (0.15 V), ``divider_range_cold`` and ``divider_range_hot`` (1.14 and 1.26 V), and ``divider_range`` in ``signoff/rc_crossings.toml``; logic bench cases ``divider_stop``, ``divider_stop_search``, ``divider_stop_reset`` and ``divider_stop_disable``, which the logic before the fix fails.
   * - 50
     - Bench ``buffer`` drove the tank at 0.3 and 0.8 V a side everywhere, swings that the crossings do not have, and that alone withdrew the output-swing mend.
     - moderate
     - The bench takes each corner's least and greatest swing of the bands that can lock from bench ``osc`` (0.69 to 1.41 Vpp a side). The ring and output loads are longer (2.9 and 2.7 µm), ring latch b has a select pair so that at full rate it is held low without fighting its data input, and the start-up kill waits for the ``en`` path to show off. Every buffer row is met at tt, slow, fast and the four crossings. At slow process and -40 C these brought a runt as the gate closes (7.4%), which two more tank-clocked latches in the ``en`` path, the second a drive latch, mend to 44.6%; one of two mismatch samples there still gives 1.5% and is listed under ``crossings`` in ``signoff/pending``. The power-up row stays a signed maximum, because the buffer's off state is outp 0.4 to 0.8 V under outn, so a magnitude reads the off level and not a pulse.
     - Rows ``runt_free``, ``runt_free_mismatch``, ``output_swing`` and ``output_powerup`` at the three corners, and ``runt_free`` and ``output_swing`` in ``signoff/rc_crossings.toml``; ``make buffer-crossings``.
   * - 51
     - Calibration can leave the loop at the monitor's upper tap, where the oscillator's gain falls: 2.875 MHz at tt.
     - serious
     - Trims chosen over every such lock point, the corners first.
     - Bandwidth rows, bench ``blocks``.
   * - 52
     - A reset held low from power-up leaves the logic clock, and so band, trim, ``en`` and ``out_half``, unknown in Icarus.
     - moderate
     - The logic runs on the reference itself while the reset is held.
     - Reset test, three starts; bench ``logic``.
   * - 53
     - Documents claimed more: slow's lowest bands started, any bank-code drive served, ``lor`` counted from any missing edge.
     - moderate
     - Ringing marked; logic-cell drive stated; first missing rising edge.
     - None; documents only.
   * - 54
     - Detector gain taken at zero error; the offset locks the loop on a flatter stretch: 2.92 MHz at tt.
     - serious
     - Gain at the lock point; half-unit pump steps; trims 1 to 14.
     - Model tests ``curve`` and ``step``; bandwidth rows.
   * - 55
     - ``model_agreement`` 23.0% at slow: the 67 fF stand-in outweighs the buffer by 22 MHz there, and the loop decks' 100 Ω bank drive lowered their bands by up to 14 MHz.
     - serious
     - Stand-in fitted to the buffer once per corner and temperature, kept in a table; bank code from logic cells.
     - ``curve_agreement``, ``model_agreement``.
