# Tests and sign-off
.PHONY: signoff loop loop-whole
test: measure-test signoff

signoff: measure
	@status=0; signoff run signoff/tilesynth.toml || status=$$?; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'; exit $$status

loop: measure
	signoff sim signoff/tilesynth.toml loop --corner tt --out $(BUILD)/sim/loop

loop-whole: measure
	signoff sim signoff/tilesynth.toml loop_whole --corner tt --out $(BUILD)/sim/loop_whole
