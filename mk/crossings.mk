# Every block's shortest bench at the crossing corners of benches/crossings.toml, outside CI.
# Run it as make -j3 crossings (or crossings-BENCH for one block).

CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS_CORNERS := slow_cold fast_hot_low slow_low_rc fast_high_rc
CROSSINGS_OUT := $(BUILD)/crossings
CROSSINGS_LANES := 1 2 3

# long benches first, so that make -j3 starts them before the short ones
CROSSINGS_BENCHES := osc buffer divider pfd cp bias lpf vmon

crossings_runs = $(foreach corner,$(CROSSINGS_CORNERS),$(CROSSINGS_OUT)/$(1)-$(corner).status)
CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(call crossings_runs,$(bench)))

.PHONY: crossings crossings-inputs crossings-force

crossings: $(CROSSINGS_RUNS)
	@$(call crossings_summary,$^)

crossings-inputs:
	@test -f $(BUILD)/layout/tank_extracted.spice || $(MAKE) layout
	@test -x $(BUILD)/measure/tsmeasure || $(MAKE) measure

crossings-force:

# One signoff run a bench and corner. Each run takes a free lane lock first, so that no
# more than three simulate at once whatever -j is given. The run always leaves its exit
# status behind, so that make goes on to the other runs and the summary decides.
$(CROSSINGS_OUT)/%.status: crossings-force | crossings-inputs
	@mkdir -p $(CROSSINGS_OUT)
	@rm -f $@
	@run=$*; bench=$${run%%-*}; corner=$${run#*-}; \
	  echo "crossings: $$bench at $$corner"; \
	  code=200; \
	  while [ $$code = 200 ]; do \
	    for lane in $(CROSSINGS_LANES); do \
	      flock -n -E 200 $(CROSSINGS_OUT)/lane-$$lane.lock \
	        /usr/bin/time -f "cpu_s = %U + %S, wall_s = %e" -o $(CROSSINGS_OUT)/$*.time \
	        signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
	          --out $(CROSSINGS_OUT)/$* > $(CROSSINGS_OUT)/$*.log 2>&1; \
	      code=$$?; \
	      if [ $$code != 200 ]; then break; fi; \
	    done; \
	    if [ $$code = 200 ]; then sleep 10; fi; \
	  done; \
	  echo "exit = $$code" > $@.tmp
	@mv $@.tmp $@

# Summary of status files: each run's outcome, time and rows, and a non-zero exit if any
# run failed. A run whose ngspice failed says so through signoff's exit status.
define crossings_summary
failed=0; \
for status in $(1); do \
  run=$$(basename $$status .status); dir=$$(dirname $$status); \
  code=$$(sed -n 's/^exit = //p' $$status); \
  time=$$(tail -n 1 $$dir/$$run.time 2>/dev/null); \
  if [ "$$code" = 0 ]; then outcome=passed; else outcome="FAILED (exit $${code:-unknown})"; failed=$$((failed + 1)); fi; \
  echo "$$run: $$outcome, $$time"; \
  grep -E '^row ' $$dir/$$run.log | sed 's/^/  /'; \
  if [ "$$code" != 0 ]; then grep -iE 'error|fail' $$dir/$$run.log | grep -v '^row ' | head -n 5 | sed 's/^/  /'; fi; \
done; \
echo "crossings: $$failed of $(words $(1)) runs failed, logs in $(CROSSINGS_OUT)"; \
test $$failed -eq 0
endef

define crossings_block
.PHONY: crossings-$(1)
crossings-$(1): $(call crossings_runs,$(1))
	@$$(call crossings_summary,$$^)
endef

$(foreach bench,$(CROSSINGS_BENCHES),$(eval $(call crossings_block,$(bench))))
