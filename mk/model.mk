# Event-driven loop model (tsmodel), with the logic Verilated into it
MODEL_BUILD := $(BUILD)/model
MODEL_PARAMS := $(ROOT)/model/params/tt.txt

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

# Regenerates the logic's trim table from the committed tt file; commit the result with it
model-trimtab: model
	@test -f $(MODEL_PARAMS) || { echo "error: $(MODEL_PARAMS) is missing (make model-params writes it)" >&2; exit 1; }
	$(MODEL_BUILD)/tsmodel trimtab --params model/params/tt.txt > $(MODEL_BUILD)/trim_table.svh
	mv $(MODEL_BUILD)/trim_table.svh rtl/trim_table.svh
