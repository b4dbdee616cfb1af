# necsar build and verification

TCLSH ?= tclsh

.PHONY: all cosim model model-rate cdac convert sine-transistors generated unit signoff test clean crossings mismatch fullscale bench layout layout-plot plots flow fmax

all: cosim model layout

cosim:
	$(TCLSH) scripts/build_cosim.tcl

# the behavioural model under Verilator, build/model/convert_tb
model:
	$(TCLSH) scripts/build_model.tcl

# conversions per CPU second of the model on a kept parameter file, a benchmark
model-rate: model
	$(TCLSH) scripts/model_rate.tcl

cdac:
	$(TCLSH) cells/cdac.tcl

convert: cosim layout
	$(TCLSH) scripts/convert.tcl

layout:
	$(TCLSH) scripts/layout.tcl

layout-plot: layout
	$(TCLSH) scripts/plot_layout.tcl comparator "necsar comparator core"
	$(TCLSH) scripts/plot_layout.tcl cdac "necsar capacitor array, one side" 900 960

# the logic through the stock OpenROAD flow, timed and simulated as routed
flow:
	$(TCLSH) scripts/flow.tcl

# datasheet plots: the model's spectrum and convert8's codes at tt
plots: cosim model layout layout-plot
	$(TCLSH) scripts/plots.tcl

# Recorded run, not in CI: about 52 CPU-minutes at any corner, then the model on the same inputs
CORNER ?= tt
sine-transistors: cosim model layout
	$(TCLSH) scripts/sine_transistors.tcl $(CORNER)

unit: cosim model
	$(TCLSH) tests/all.tcl

signoff: cosim model generated layout
	$(TCLSH) scripts/signoff_all.tcl

test: unit signoff

# records outside CI, see doc/runs.md
crossings: cosim layout
	$(TCLSH) scripts/crossings.tcl

mismatch: cosim layout
	$(TCLSH) scripts/mismatch.tcl

# both frames at a fixed list of clocks at tt and ss_cold, about 150 CPU-minutes
fmax: cosim model layout
	$(TCLSH) scripts/fmax.tcl

fullscale: cosim layout
	$(TCLSH) scripts/convert.tcl records/mismatch.toml fullscale ff_hot

# one bench by hand: make bench BENCH=decision CORNER=ss_cold
BENCH ?= convert8
bench: cosim model layout
	$(TCLSH) scripts/bench.tcl $(BENCH) $(CORNER)

# signoff compares the committed cdac.spice with this fresh copy
generated:
	$(TCLSH) cells/cdac.tcl build/generated/cdac.spice

clean:
	rm -rf build
