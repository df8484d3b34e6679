# Loop bench in two runs, run by signoff with SIGNOFF_* set
.PHONY: loop-two-run

loop-two-run:
	@benches/tworun/run.sh
