# C++ measurements (tsmeasure)
MEASURE_BUILD := $(BUILD)/measure

.PHONY: measure measure-test
all: measure

measure:
	cmake -S $(ROOT)/measure -B $(MEASURE_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(MEASURE_BUILD) -j$(JOBS)

measure-test: measure
	ctest --test-dir $(MEASURE_BUILD) --output-on-failure
