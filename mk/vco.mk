# oscillator bench through signoff, one corner at a time
OSC_CORNERS := tt slow fast
OSC_OUT := $(BUILD)/osc

.PHONY: osc-sim osc-bench osc-crossings

osc-sim:
	signoff sim signoff/tilesynth.toml osc --corner tt --out $(BUILD)/sim/osc

osc-bench:
	@for corner in $(OSC_CORNERS); do \
	  signoff sim signoff/tilesynth.toml osc --corner $$corner --out $(OSC_OUT)/$$corner || exit 1; \
	done

# the crossing corners through make crossings, and typical at both temperature ends
osc-crossings: crossings-osc
	signoff sim signoff/tilesynth.toml osc --corner tt --at temp=-40 --out $(OSC_OUT)/tt-cold
	signoff sim signoff/tilesynth.toml osc --corner tt --at temp=125 --out $(OSC_OUT)/tt-hot

# The oscillator deck's stand-in load fitted to the output buffer (bench standin), at the
# sign-off corners (each at its own temperature and at -40 and 125 C) and at the crossing
# corners of benches/crossings.toml (their own temperature), side by side and outside CI. Every run must finish;
# then the rows go into benches/lib/standin.txt, which the benches read. Commit it with the
# design change that moved it. The loop bench's curve_agreement row fails on a stale row.
STANDIN_RUNS := signoff/tilesynth.toml:tt signoff/tilesynth.toml:slow signoff/tilesynth.toml:fast \
  benches/crossings.toml:slow_cold benches/crossings.toml:fast_hot_low \
  benches/crossings.toml:slow_low_rc benches/crossings.toml:fast_high_rc
STANDIN_OUT := $(BUILD)/standin

.PHONY: osc-standin
osc-standin:
	@test -f $(BUILD)/layout/tank_extracted.spice || $(MAKE) layout
	@mkdir -p $(STANDIN_OUT)
	@for run in $(STANDIN_RUNS); do \
	  config=$${run%%:*}; corner=$${run#*:}; \
	  echo "signoff sim $$config standin --corner $$corner --out $(STANDIN_OUT)/$$corner"; \
	  ends="-40 125"; [ $$config = signoff/tilesynth.toml ] || ends=""; \
	  STANDIN_ENDS="$$ends" signoff sim $$config standin --corner $$corner --out $(STANDIN_OUT)/$$corner \
	    > $(STANDIN_OUT)/$$corner.out 2>&1 & \
	done; wait; \
	failed=""; \
	for run in $(STANDIN_RUNS); do \
	  corner=$${run#*:}; log=$(STANDIN_OUT)/$$corner/spec/standin/$$corner/command.log; \
	  if [ ! -f $$log ] || grep -q '^error:' $$log || ! grep -q '^cpu_standin_s = ' $$log; then \
	    echo "error: bench standin did not finish at $$corner, see $$log" >&2; failed="$$failed $$corner"; fi; \
	done; \
	[ -z "$$failed" ] || { echo "error: osc-standin failed at:$$failed; benches/lib/standin.txt is unchanged" >&2; exit 1; }; \
	{ echo "# Written by make osc-standin (bench standin, benches/standin/run.sh, through signoff sim)"; \
	  echo "# from the fit mode of benches/osc.sp on the schematic blocks and the extracted tank; do"; \
	  echo "# not edit. The oscillator deck's stand-in load, a capacitor a side, fitted to the output"; \
	  echo "# buffer: process, R and C corners, VDD (V) and temperature (C), then the fit in fF at"; \
	  echo "# each band of the line below."; \
	  head -n 1 $(STANDIN_OUT)/tt/spec/standin/tt/standin.txt; \
	  for run in $(STANDIN_RUNS); do corner=$${run#*:}; \
	    tail -n +2 $(STANDIN_OUT)/$$corner/spec/standin/$$corner/standin.txt; done \
	    | awk '!seen[$$1 " " $$2 " " $$3 " " $$4 + 0 " " $$5 + 0]++'; } > benches/lib/standin.txt
	@cat benches/lib/standin.txt
