# Monitor trip points and the temperature drift row, one bench and corner at a time

VMON_OUT := $(BUILD)/vmon
VMON_CORNERS := tt slow fast

# name, corner and --at settings of each crossing
VMON_CROSSINGS := \
  slow-cold:slow:temp=-40 \
  fast-hot-low:fast:temp=125,vdd=1.14 \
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

vmon-benches:
	@for corner in $(VMON_CORNERS); do \
	  $(VMON_TIME) signoff sim signoff/tilesynth.toml vmon --corner $$corner \
	    --out $(VMON_OUT)/vmon-$$corner || exit 1; \
	done

vmon-crossings:
	@for crossing in $(VMON_CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; \
	  at=$$(echo $${rest#*:} | tr ',' ' ' | sed 's/[^ ]*/--at &/g'); \
	  $(VMON_TIME) signoff sim signoff/tilesynth.toml vmon --corner $$corner $$at \
	    --out $(VMON_OUT)/vmon-$$name || exit 1; \
	done

# both need build/model/tsmodel; each run holds two simulations at once
drift-benches:
	@for corner in $(VMON_CORNERS); do \
	  $(VMON_TIME) signoff sim signoff/tilesynth.toml drift --corner $$corner \
	    --out $(VMON_OUT)/drift-$$corner || exit 1; \
	done

drift-crossings:
	@for crossing in $(DRIFT_CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; \
	  at=$$(echo $${rest#*:} | tr ',' ' ' | sed 's/[^ ]*/--at &/g'); \
	  $(VMON_TIME) signoff sim signoff/tilesynth.toml drift --corner $$corner $$at \
	    --out $(VMON_OUT)/drift-$$name || exit 1; \
	done
