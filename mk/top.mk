# Tests and sign-off
.PHONY: signoff loop loop-whole
test: measure-test signoff

# The drawn tank first, then the synthesiser on its extracted netlist
signoff: measure layout
	@status=0; signoff run signoff/tank.toml || status=$$?; echo; \
	signoff run signoff/tilesynth.toml || status=$$?; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'; exit $$status

loop: measure
	signoff sim signoff/tilesynth.toml loop --corner tt --out $(BUILD)/sim/loop

loop-whole: measure
	signoff sim signoff/tilesynth.toml loop_whole --corner tt --out $(BUILD)/sim/loop_whole
