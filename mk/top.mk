# Tests and sign-off
.PHONY: signoff loop loop-whole
test: measure-test signoff

# The drawn tank and the crossings of transistors against R and C beside the synthesiser,
# which simulates the tank's extracted netlist; their reports follow the synthesiser's
signoff: measure layout
	@status=0; mkdir -p $(BUILD); \
	signoff run signoff/tank.toml > $(BUILD)/signoff-tank.log 2>&1 & tank=$$!; \
	signoff run signoff/rc_crossings.toml > $(BUILD)/signoff-rc.log 2>&1 & rc=$$!; \
	signoff run signoff/tilesynth.toml || status=$$?; \
	wait $$tank || status=$$?; echo; cat $(BUILD)/signoff-tank.log; \
	wait $$rc || status=$$?; echo; cat $(BUILD)/signoff-rc.log; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'; exit $$status

loop: measure
	signoff sim signoff/tilesynth.toml loop --corner tt --out $(BUILD)/sim/loop

loop-whole: measure
	signoff sim signoff/tilesynth.toml loop_whole --corner tt --out $(BUILD)/sim/loop_whole
