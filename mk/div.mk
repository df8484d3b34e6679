# divider chain

.PHONY: divider-sim divider-corners
divider-sim:
	signoff sim signoff/tilesynth.toml divider --corner tt --out $(BUILD)/divider-sim

# the three corners and the fast-process, hot, low-supply crossing, one after another
divider-corners:
	for corner in tt slow fast; do \
	  signoff sim signoff/tilesynth.toml divider --corner $$corner --out $(BUILD)/divider-$$corner || exit 1; \
	done
	signoff sim signoff/tilesynth.toml divider --corner fast --at temp=125 --at vdd=1.14 --out $(BUILD)/divider-cross
