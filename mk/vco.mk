# oscillator bench at the typical corner
.PHONY: osc-sim
osc-sim:
	signoff sim signoff/tilesynth.toml osc --corner tt --out $(BUILD)/sim/osc
