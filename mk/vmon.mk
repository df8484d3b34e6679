# Monitor trip points and the temperature drift row, one bench and corner at a time

VMON_OUT := $(BUILD)/vmon
VMON_CORNERS := tt slow fast

# name, corner and --at settings of the runs beside the crossing corners of make crossings
VMON_CROSSINGS := \
  tt-cold:tt:temp=-40 \
  tt-hot:tt:temp=125 \
  tt-low:tt:vdd=1.14 \
  tt-high:tt:vdd=1.26 \
  slow-high:slow:vdd=1.26 \
  fast-low:fast:vdd=1.14

# the drift bench sets its own temperatures, so only the supply crosses
DRIFT_CROSSINGS := \
  tt-low:tt:vdd=1.14 \
  tt-high:tt:vdd=1.26 \
  slow-high:slow:vdd=1.26 \
  fast-low:fast:vdd=1.14

VMON_TIME := /usr/bin/time -f "cpu_s = %U"

.PHONY: vmon-benches vmon-crossings drift-benches drift-crossings

# $(call vmon_runs,BENCH,CORNERS) and $(call vmon_crossings,BENCH,name:corner:conditions ...)
vmon_runs = for corner in $(2); do \
	  $(VMON_TIME) signoff sim signoff/tilesynth.toml $(1) --corner $$corner \
	    --out $(VMON_OUT)/$(1)-$$corner || exit 1; \
	done
vmon_crossings = for crossing in $(2); do \
	  name=$${crossing%%:*}; rest=$${crossing\#*:}; corner=$${rest%%:*}; \
	  at=$$(echo $${rest\#*:} | tr ',' ' ' | sed 's/[^ ]*/--at &/g'); \
	  $(VMON_TIME) signoff sim signoff/tilesynth.toml $(1) --corner $$corner $$at \
	    --out $(VMON_OUT)/$(1)-$$name || exit 1; \
	done

vmon-benches:
	@$(call vmon_runs,vmon,$(VMON_CORNERS))

vmon-crossings: crossings-vmon
	@$(call vmon_crossings,vmon,$(VMON_CROSSINGS))

# both need build/model/tsmodel; each run holds two simulations at once
drift-benches:
	@$(call vmon_runs,drift,$(VMON_CORNERS))

drift-crossings:
	@$(call vmon_crossings,drift,$(DRIFT_CROSSINGS))
