# Bench blocks: every block at the corner, the loop model's parameter file and the model
BLOCKS_OUT := $(BUILD)/blocks
BLOCKS_CONFIG ?= signoff/tilesynth.toml
BLOCKS_RUN = $(BLOCKS_OUT)/$(1)/spec/blocks/$(2)

.PHONY: blocks-sim model-params model-crossings

blocks-sim: model
	signoff sim $(BLOCKS_CONFIG) blocks --corner tt --out $(BLOCKS_OUT)/tt

# The committed parameter file of the typical corner, with its generator named. signoff
# exits non-zero on a missed row too, so the bench's own log decides whether it ran.
model-params: model
	-signoff sim $(BLOCKS_CONFIG) blocks --corner tt --out $(BLOCKS_OUT)/tt
	@log=$(call BLOCKS_RUN,tt,tt)/command.log; \
	  if grep -q '^error:' $$log || ! grep -q '^model_bw_min_mhz = ' $$log; then \
	    echo "error: bench blocks did not finish, see $$log" >&2; exit 1; fi
	{ echo "# Written by make model-params: bench blocks at tt (signoff sim $(BLOCKS_CONFIG) blocks --corner tt)."; \
	  cat $(call BLOCKS_RUN,tt,tt)/params.txt; } > model/params/tt.txt

# Typical process at both temperature ends and the two cross corners, outside CI.
# Each entry is folder:corner:conditions, the conditions separated by commas.
BLOCKS_CROSSINGS := tt-cold:tt:temp=-40 tt-hot:tt:temp=125 \
  slow-cold:slow:temp=-40 fast-hot-low:fast:temp=125,vdd=1.14

model-crossings: model
	@for crossing in $(BLOCKS_CROSSINGS); do \
	  IFS=: read -r name corner conditions <<< "$$crossing"; \
	  at=""; for condition in $${conditions//,/ }; do at="$$at --at $$condition"; done; \
	  signoff sim $(BLOCKS_CONFIG) blocks --corner $$corner $$at \
	    --out $(BLOCKS_OUT)/$$name || exit 1; \
	done
	@for crossing in $(BLOCKS_CROSSINGS); do \
	  name=$${crossing%%:*}; \
	  grep -hE '^model_(bw|peaking)_[a-z_]* = ' $(BLOCKS_OUT)/$$name/spec/blocks/*/command.log | sed "s/^/$$name /"; \
	done
