# Plots for the documents (needs gnuplot, Debian's gnuplot-nox)
.PHONY: plots
plots: osc-sim layout-png
	doc/plots/tuning.sh $(BUILD)/sim/osc/spec/osc/tt/run.log doc/plots/tuning.png
