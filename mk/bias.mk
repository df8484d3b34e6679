# bias, lpf and vmon benches through signoff, one bench and corner at a time

BIAS_BENCHES := bias lpf vmon
BIAS_CORNERS := tt slow fast
BIAS_OUT := $(BUILD)/bias

.PHONY: bias-benches bias-crossings

bias-benches:
	@for bench in $(BIAS_BENCHES); do for corner in $(BIAS_CORNERS); do \
	  signoff sim signoff/tilesynth.toml $$bench --corner $$corner \
	    --out $(BIAS_OUT)/$$bench-$$corner || exit 1; \
	done; done

# the crossing corners through make crossings, and the bias bench at typical process at
# both temperature ends, for the slope of its currents
bias-crossings: crossings-bias crossings-lpf crossings-vmon
	signoff sim signoff/tilesynth.toml bias --corner tt --at temp=-40 --out $(BIAS_OUT)/bias-tt-cold
	signoff sim signoff/tilesynth.toml bias --corner tt --at temp=125 --out $(BIAS_OUT)/bias-tt-hot
