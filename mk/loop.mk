# Closed-loop benches
.PHONY: loop-bench loop-behavioural

# whole loop on transistors, run by signoff with SIGNOFF_* set
loop-bench:
	@benches/loop/run.sh

# behavioural loop alone, outside signoff
loop-behavioural:
	@mkdir -p $(BUILD)/behavioural
	cd $(BUILD)/behavioural && ngspice -b $(ROOT)/benches/behavioural/pll.sp > pll.log
