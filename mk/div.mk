# divider chain

.PHONY: divider-sim divider-corners divider-crossings
divider-sim:
	signoff sim signoff/tilesynth.toml divider --corner tt --out $(BUILD)/divider-sim

# the three corners, then slow at band 15's swing, which is under the bench's least of 0.2 V
divider-corners:
	for corner in tt slow fast; do \
	  signoff sim signoff/tilesynth.toml divider --corner $$corner --out $(BUILD)/divider-$$corner || exit 1; \
	done
	signoff sim signoff/tilesynth.toml divider --corner slow --at swing_low=0.15 --out $(BUILD)/divider-slow-swing

# the four crossings, and both process ends at the other supply, one after another
divider-crossings:
	for corner in slow_cold fast_hot_low slow_low_rc fast_high_rc; do \
	  signoff sim benches/crossings.toml divider --corner $$corner --out $(BUILD)/divider-$$corner || exit 1; \
	done
	for corner in slow_cold fast_hot_low; do \
	  signoff sim benches/crossings.toml divider --corner $$corner --at vdd=1.26 --out $(BUILD)/divider-$$corner-1.26 || exit 1; \
	done
