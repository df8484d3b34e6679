# charge pump bench at the three corners
CP_CORNERS := tt slow fast

.PHONY: cp-bench
cp-bench:
	@for corner in $(CP_CORNERS); do \
	  signoff sim signoff/tilesynth.toml cp --corner $$corner --out $(BUILD)/cp/$$corner || exit 1; \
	done
