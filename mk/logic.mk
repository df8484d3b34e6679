# Start-up and calibration logic: lint, synthesis check and the reset test
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_OUT := $(BUILD)/logic

.PHONY: logic-lint logic-reset logic-bench logic-fault

logic-lint:
	verilator --lint-only -Wall -Irtl --top-module pll_logic $(LOGIC_RTL)
	mkdir -p $(LOGIC_OUT)
	cd $(LOGIC_OUT) && TMPDIR=/tmp yosys -q -l yosys.log \
	  -p "read_slang -I $(ROOT)/rtl --top pll_logic $(addprefix $(ROOT)/,$(LOGIC_RTL)); synth -top pll_logic"

logic-reset:
	SIGNOFF_DIR=$(LOGIC_OUT)/reset benches/logic/run.sh reset
	grep -qx 'reset_unknowns = 0' $(LOGIC_OUT)/reset/reset.log

# the self-checking bench around the model, as signoff runs it
logic-bench:
	benches/logic/run.sh

# planted search-compare fault, in a copy of the project, through the logic bench
logic-fault:
	rm -rf $(LOGIC_OUT)/faultcopy && mkdir -p $(LOGIC_OUT)/faultcopy
	tar -C $(ROOT) --exclude=./build --exclude=./.git -cf - . | tar -C $(LOGIC_OUT)/faultcopy -xf -
	cd $(LOGIC_OUT)/faultcopy && patch -p1 < tests/faults/search_compare.patch
	cd $(LOGIC_OUT)/faultcopy && benches/logic/run.sh
