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
