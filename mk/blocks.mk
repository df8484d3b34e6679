# Bench blocks: every block at the corner, the loop model's parameter file and the model
BLOCKS_OUT := $(BUILD)/blocks
BLOCKS_CONFIG ?= signoff/tilesynth.toml
BLOCKS_RUN = $(BLOCKS_OUT)/$(1)/spec/blocks/$(2)

.PHONY: blocks-sim model-params model-crossings model-crossings-summary

blocks-sim: model
	signoff sim $(BLOCKS_CONFIG) blocks --corner tt --out $(BLOCKS_OUT)/tt

# The committed parameter files of the sign-off corners, with their generator named. The
# three runs go side by side. signoff exits non-zero on a missed row too, so the bench's
# own log decides whether it ran; a corner that fails does not stop the others, but fails
# the target and leaves its file as it was.
MODEL_CORNERS := tt slow fast
model-params: model
	@test -f $(BUILD)/layout/tank_extracted.spice || $(MAKE) layout
	@mkdir -p $(BLOCKS_OUT)
	@for corner in $(MODEL_CORNERS); do \
	  echo "signoff sim $(BLOCKS_CONFIG) blocks --corner $$corner --out $(BLOCKS_OUT)/$$corner"; \
	  signoff sim $(BLOCKS_CONFIG) blocks --corner $$corner --out $(BLOCKS_OUT)/$$corner \
	    > $(BLOCKS_OUT)/$$corner.out 2>&1 & \
	done; wait; \
	failed=""; \
	for corner in $(MODEL_CORNERS); do \
	  log=$(BLOCKS_OUT)/$$corner/spec/blocks/$$corner/command.log; \
	  if [ ! -f $$log ] || grep -q '^error:' $$log || ! grep -q '^model_bw_min_mhz = ' $$log; then \
	    echo "error: bench blocks did not finish at $$corner, see $$log" >&2; failed="$$failed $$corner"; continue; fi; \
	  { echo "# Written by make model-params: bench blocks at $$corner (signoff sim $(BLOCKS_CONFIG) blocks --corner $$corner)."; \
	    cat $$(dirname $$log)/params.txt; } > model/params/$$corner.txt; \
	done; \
	[ -z "$$failed" ] || { echo "error: model-params failed at:$$failed" >&2; exit 1; }

# Typical process at both temperature ends and the four crossings of process, supply,
# temperature and R and C that the sign-off corners do not reach (benches/crossings.toml),
# side by side and outside CI (about 9,000 CPU seconds). Each entry is
# folder:corner:conditions, the conditions separated by commas. Each run that finishes
# writes its parameter file to model/params/crossings/, which the trim table reads.
BLOCKS_CROSSINGS_CONFIG ?= benches/crossings.toml
BLOCKS_CROSSINGS := tt-cold:tt:temp=-40 tt-hot:tt:temp=125 \
  slow-cold:slow_cold: fast-hot-low:fast_hot_low: slow-low-rc:slow_low_rc: fast-high-rc:fast_high_rc:

# References of the cold starts that find each crossing's locking bands, in MHz. A band
# spans about 2.7 MHz of reference, so half a MHz reaches every one.
BLOCKS_CROSSING_REFS := $(shell seq 195 0.5 205)

# signoff exits non-zero on a missed row too, so each run's own log decides whether the
# bench finished. A crossing that fails does not stop the others, but fails the target.
model-crossings: model
	@test -f $(BUILD)/layout/tank_extracted.spice || $(MAKE) layout
	@mkdir -p $(BLOCKS_OUT)
	@for crossing in $(BLOCKS_CROSSINGS); do \
	  IFS=: read -r name corner conditions <<< "$$crossing"; \
	  at=""; for condition in $${conditions//,/ }; do at="$$at --at $$condition"; done; \
	  echo "signoff sim $(BLOCKS_CROSSINGS_CONFIG) blocks --corner $$corner$$at --out $(BLOCKS_OUT)/$$name"; \
	  signoff sim $(BLOCKS_CROSSINGS_CONFIG) blocks --corner $$corner $$at \
	    --out $(BLOCKS_OUT)/$$name > $(BLOCKS_OUT)/$$name.out 2>&1 & \
	done; wait; \
	for crossing in $(BLOCKS_CROSSINGS); do \
	  IFS=: read -r name corner conditions <<< "$$crossing"; \
	  at=""; for condition in $${conditions//,/ }; do at="$$at --at $$condition"; done; \
	  logs=($(BLOCKS_OUT)/$$name/spec/blocks/*/command.log); log=$${logs[0]}; \
	  if [ $${#logs[@]} = 1 ] && [ -f "$$log" ] && ! grep -q '^error:' "$$log" && \
	      grep -q '^model_bw_min_mhz = ' "$$log"; then \
	    { echo "# Written by make model-crossings: bench blocks at the crossing $$name (signoff sim $(BLOCKS_CROSSINGS_CONFIG) blocks --corner $$corner$$at)."; \
	      cat "$$(dirname "$$log")/params.txt"; } > model/params/crossings/$$name.txt; \
	  fi; \
	done
	$(MAKE) -s model-crossings-summary

# Bandwidth, peaking and jitter of each crossing's run, and the band and trim that a cold
# start settles on at each reference
model-crossings-summary:
	@failed=""; \
	for crossing in $(BLOCKS_CROSSINGS); do \
	  name=$${crossing%%:*}; \
	  logs=($(BLOCKS_OUT)/$$name/spec/blocks/*/command.log); \
	  log=$${logs[0]}; \
	  if [ $${#logs[@]} != 1 ] || [ ! -f "$$log" ] || grep -q '^error:' "$$log" || \
	      ! grep -q '^model_bw_min_mhz = ' "$$log"; then \
	    echo "$$name error: bench blocks did not finish, see $(BLOCKS_OUT)/$$name"; \
	    failed="$$failed $$name"; continue; \
	  fi; \
	  grep -hE '^model_(bw_min|bw_max|bw_window_min|bw_window_max)_mhz = |^model_(peaking|peaking_window)_db = |^model_jitter_ps = ' \
	    "$$log" | sed "s/^/$$name /"; \
	  locks=""; \
	  for mhz in $(BLOCKS_CROSSING_REFS); do \
	    if result=$$($(MODEL_BUILD)/tsmodel cold --params "$$(dirname "$$log")/params.txt" --fref $${mhz}e6 2>&1); then \
	      band=$$(awk '$$1 == "band" { print $$3 }' <<< "$$result"); \
	      trim=$$(awk '$$1 == "trim" { print $$3 }' <<< "$$result"); \
	      locks="$$locks $$mhz:$$band/$$trim"; \
	    else \
	      echo "$$name $$mhz MHz: $$(grep -m1 '^error' <<< "$$result")"; \
	      locks="$$locks $$mhz:none"; failed="$$failed $$name@$$mhz"; \
	    fi; \
	  done; \
	  echo "$$name cold starts (MHz:band/trim):$$locks"; \
	  echo "$$name locking bands (band/trim): $$(tr ' ' '\n' <<< "$$locks" | sed -n 's/^[0-9.]*://p' | grep -v none | sort -un | tr '\n' ' ')"; \
	done; \
	[ -z "$$failed" ] || { echo "error: model-crossings failed at:$$failed" >&2; exit 1; }
