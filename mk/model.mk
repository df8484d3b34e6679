# Event-driven loop model (tsmodel), with the logic Verilated into it
MODEL_BUILD := $(BUILD)/model
MODEL_PARAMS := $(ROOT)/model/params/tt.txt
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: model model-test model-tt model-trimtab
all: model
test: model-test
signoff: model

model:
	cmake -S $(ROOT)/model -B $(MODEL_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(MODEL_BUILD) -j$(JOBS)

model-test: model
	ctest --test-dir $(MODEL_BUILD) --output-on-failure

# Cold start at 200 MHz, then every model figure at tt from the committed parameter file
model-tt: model
	@test -f $(MODEL_PARAMS) || { echo "error: $(MODEL_PARAMS) is missing (make model-params writes it)" >&2; exit 1; }
	$(MODEL_BUILD)/tsmodel cold --params $(MODEL_PARAMS) --fref 200e6
	$(MODEL_BUILD)/tsmodel all --params $(MODEL_PARAMS)

# Regenerates the logic's trim table from the committed parameter files of the sign-off
# corners (make model-params) and of the crossings (make model-crossings); commit the result
# with them
MODEL_CROSSINGS := $(addprefix model/params/crossings/,tt-cold.txt tt-hot.txt slow-cold.txt \
  fast-hot-low.txt slow-low-rc.txt fast-high-rc.txt)
model-trimtab: model
	@for file in model/params/tt.txt model/params/slow.txt model/params/fast.txt $(MODEL_CROSSINGS); do \
	  test -f $$file || { echo "error: $$file is missing (make model-params or model-crossings writes it)" >&2; exit 1; }; \
	done
	$(MODEL_BUILD)/tsmodel trimtab --params model/params/tt.txt --slow model/params/slow.txt \
	  --fast model/params/fast.txt --crossings $(subst $(space),$(comma),$(MODEL_CROSSINGS)) > $(MODEL_BUILD)/trim_table.svh
	mv $(MODEL_BUILD)/trim_table.svh rtl/trim_table.svh
