# divider chain

.PHONY: divider-sim
divider-sim:
	signoff sim signoff/tilesynth.toml divider --corner tt --out $(BUILD)/divider-sim
