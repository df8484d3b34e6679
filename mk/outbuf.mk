# output buffer bench at each corner; the pulse check runs as the bench's post step
OUTBUF_CORNERS := tt slow fast

.PHONY: buffer-sim buffer-mismatch
buffer-sim: measure
	for corner in $(OUTBUF_CORNERS); do \
	  signoff sim signoff/tilesynth.toml buffer --corner $$corner --samples 0 -j 1 \
	    --out $(BUILD)/outbuf/so_$$corner || exit 1; \
	done

buffer-mismatch: measure
	signoff sim signoff/tilesynth.toml buffer --corner tt -j 2 --out $(BUILD)/outbuf/so_mismatch
