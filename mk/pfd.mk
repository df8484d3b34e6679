# Reference-stop run of refbuf, pfd and cp at the typical corner

REF_STOP_DIR := $(BUILD)/ref_stop
REF_STOP_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
REF_STOP_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: ref-stop
ref-stop: $(BUILD)/ref_stop.txt

# The deck leaves models and temperature to its runner, so they are added here
# after its title line.
$(BUILD)/ref_stop.txt: benches/ref_stop.sp spice/refbuf.spice spice/pfd.spice spice/cp.spice
	mkdir -p $(REF_STOP_DIR)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(REF_STOP_DIR)/
	echo "set num_threads=1" >> $(REF_STOP_DIR)/.spiceinit
	{ head -n 1 benches/ref_stop.sp; \
	  echo ".lib $(REF_STOP_MODELS)/cornerMOSlv.lib mos_tt"; \
	  echo ".lib $(REF_STOP_MODELS)/cornerRES.lib res_typ"; \
	  echo ".lib $(REF_STOP_MODELS)/cornerCAP.lib cap_typ"; \
	  echo ".temp 27"; \
	  echo ".param vdd=1.2"; \
	  echo ".include $(REF_STOP_CELLS)"; \
	  for cell in refbuf pfd cp; do echo ".include $(ROOT)/spice/$$cell.spice"; done; \
	  tail -n +2 benches/ref_stop.sp; } > $(REF_STOP_DIR)/run.sp
	cd $(REF_STOP_DIR) && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	grep -E '^(tristate_ns|dv_mv|i_full_ua) = -?[0-9]' $(REF_STOP_DIR)/run.log > $@.tmp
	test $$(wc -l < $@.tmp) -eq 3
	mv $@.tmp $@
