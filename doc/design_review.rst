Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan, and fixed as each finding says. A second reading of the plan and the specification added cases 10 to 12, and case 13 came from the filter design. This table is kept with the design: a case whose test comes with a later part names that test, and the part stands in ``signoff/pending`` until it exists.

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
