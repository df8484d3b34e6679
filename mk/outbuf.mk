# output buffer bench at each corner; benches/buffer/run.sh runs the deck in three parts and the pulse check
OUTBUF_CORNERS := tt slow fast

.PHONY: buffer-sim buffer-mismatch
buffer-sim: measure
	for corner in $(OUTBUF_CORNERS); do \
	  signoff sim signoff/tilesynth.toml buffer --corner $$corner --samples 0 -j 1 \
	    --out $(BUILD)/outbuf/so_$$corner || exit 1; \
	done

# the four crossings of benches/crossings.toml, outside CI
OUTBUF_CROSSINGS := slow_cold fast_hot_low slow_low_rc fast_high_rc

.PHONY: buffer-crossings
buffer-crossings: measure
	for corner in $(OUTBUF_CROSSINGS); do \
	  signoff sim benches/crossings.toml buffer --corner $$corner --samples 0 -j 1 \
	    --out $(BUILD)/outbuf/so_$$corner || exit 1; \
	done

buffer-mismatch: measure
	signoff sim signoff/tilesynth.toml buffer --corner tt -j 2 --out $(BUILD)/outbuf/so_mismatch

# planted select-phase fault, in a copy of the project, through the buffer bench at tt
.PHONY: buffer-fault
buffer-fault: measure
	rm -rf $(BUILD)/outbuf/faultcopy && mkdir -p $(BUILD)/outbuf/faultcopy
	tar -C $(ROOT) --exclude=./build --exclude=./.git -cf - . | tar -C $(BUILD)/outbuf/faultcopy -xf -
	mkdir -p $(BUILD)/outbuf/faultcopy/build && cp -r $(MEASURE_BUILD) $(BUILD)/outbuf/faultcopy/build/
	cd $(BUILD)/outbuf/faultcopy && patch -p1 < tests/faults/select_phase.patch
	cd $(BUILD)/outbuf/faultcopy && signoff sim signoff/tilesynth.toml buffer --corner tt --samples 0 -j 1 \
	  --out $(BUILD)/outbuf/so_fault
