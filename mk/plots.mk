# Plots for the documents: each from its own run under build/plots (needs Debian's gnuplot-nox)
PLOTS_OUT := $(BUILD)/plots
PLOTS_LOOP := $(PLOTS_OUT)/loop/spec/loop/tt/loop
PLOTS_OSC := $(PLOTS_OUT)/osc/spec/osc/tt
PLOTS_TIME := /usr/bin/time -f "cpu_s = %U + %S, wall_s = %e"

# Tree of a run, for its caption
plots_tree = git describe --always --dirty | sed 's/-dirty$$/ with uncommitted changes/' > $(PLOTS_OUT)/$(1).tree

.PHONY: plots plots-tools plots-loop plots-osc plots-noise plots-draw

# One run after another, because bench loop runs several lanes of its own and layout-png
# rewrites the GDS that the extraction reads
plots: plots-tools measure model layout
	$(MAKE) -s layout-png
	$(MAKE) -s plots-loop
	$(MAKE) -s plots-osc
	$(MAKE) -s plots-noise
	$(MAKE) -s plots-draw

plots-tools:
	@command -v gnuplot > /dev/null || { echo "error: make plots needs gnuplot (Debian's gnuplot-nox)" >&2; exit 1; }
	@test -x /usr/bin/time || { echo "error: make plots needs /usr/bin/time (Debian's time)" >&2; exit 1; }

# bench loop at tt: the settling run and the model's phase step beside it
plots-loop:
	@mkdir -p $(PLOTS_OUT)
	@$(call plots_tree,loop)
	TSMEASURE=$(MEASURE_BUILD)/tsmeasure TSMODEL=$(MODEL_BUILD)/tsmodel $(PLOTS_TIME) -o $(PLOTS_OUT)/loop.time \
	  signoff sim signoff/tilesynth.toml loop --corner tt --out $(PLOTS_OUT)/loop
	@cat $(PLOTS_OUT)/loop.time

# bench osc at tt on the extracted tank, then every band at all four points from its deck
plots-osc:
	@mkdir -p $(PLOTS_OUT)
	@$(call plots_tree,osc)
	$(PLOTS_TIME) -o $(PLOTS_OUT)/osc.time signoff sim signoff/tilesynth.toml osc --corner tt --out $(PLOTS_OUT)/osc
	doc/plots/bands.sh $(PLOTS_OSC) | tee $(PLOTS_OUT)/bands.fig
	@cat $(PLOTS_OUT)/osc.time

# phase noise by source from the model at tt
plots-noise:
	@mkdir -p $(PLOTS_OUT)
	@$(call plots_tree,noise)
	$(MODEL_BUILD)/tsmodel spectrum --params $(MODEL_PARAMS) --out $(PLOTS_OUT)/spectrum.txt > $(PLOTS_OUT)/spectrum.fig
	@cat $(PLOTS_OUT)/spectrum.fig

# Redraws from the runs above; a picture over 100 kB is refused
plots-draw: plots-tools
	doc/plots/lock.sh $(PLOTS_LOOP) "$$(cat $(PLOTS_OUT)/loop.tree)" doc/plots/lock.png
	doc/plots/tuning.sh $(PLOTS_OSC) "$$(cat $(PLOTS_OUT)/osc.tree)" doc/plots/tuning.png
	doc/plots/phase_noise.sh $(PLOTS_OUT)/spectrum.txt $(PLOTS_OUT)/spectrum.fig "$$(cat $(PLOTS_OUT)/noise.tree)" \
	  doc/plots/phase_noise.png
	@for png in lock tuning phase_noise tank_layout; do \
	  size=$$(stat -c %s doc/plots/$$png.png); \
	  [ "$$size" -lt 100000 ] || { echo "error: doc/plots/$$png.png is $$size bytes" >&2; exit 1; }; \
	done
