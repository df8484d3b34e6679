# Start-up and calibration logic

The logic is not built yet. This page holds the rules that it must keep, which the circuits already built rely on, so that nothing is lost before the RTL is written.

The logic runs on ref/2, made from `ref_clk` inside the RTL. It holds the start-up sequencer, the binary band search (counting divider edges over 128 of its cycles with Vctrl parked), the per-band pump trim table, lock and loss-of-lock detection, the loss-of-reference watchdog on the divider output divided by 2, and the register block.

## Rules taken from the circuits

| Rule | Why |
|---|---|
| A lock window of 16 cycles is good when it counts 31 to 33 divider edges and saw no `lock_hit` | In lock the divider edge and the logic's sampling instant coincide, so a perfect lock can read 31, 32 or 33. `lock_hit` already catches a slip. A logic bench case jitters the divider edge across the sampling instant |
| `lock_hit` is taken as a hit only from the PFD's own flip-flops, whose sampling delay is set from the measured end of the UP/DN pulse | At zero phase error UP and DN stay high until 0.30 to 0.40 ns after the edge. The threshold for each sign is measured by bench `pfd` at every corner and goes into the model |
| `guard` is raised with LOCK and dropped with it | While `guard` is high the PFD tri-states the pump about 1 ns after a missing reference edge (bench `pfd`, row `guard_delay`) |
| The band code changes only while the pump is tri-stated, Vctrl is parked and the output is gated | A bank step under a running output would emit a runt |
| A rate change is applied first and the gate opens two logic cycles later | `outbuf` is safe on its own (row `runt_free` covers the combined write), and this order keeps it so |
| The band accepted after settling leaves room for drift over the whole temperature range | Case 11 of the design review; the row that checks it is still open |
