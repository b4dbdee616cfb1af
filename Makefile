# necsar build and verification

TCLSH ?= tclsh

.PHONY: all cosim cdac convert generated unit signoff test clean crossings mismatch fullscale bench

all: cosim

cosim:
	$(TCLSH) scripts/build_cosim.tcl

cdac:
	$(TCLSH) cells/cdac.tcl

convert: cosim
	$(TCLSH) scripts/convert.tcl

unit: cosim
	$(TCLSH) tests/all.tcl

signoff: cosim generated
	$(TCLSH) scripts/signoff_all.tcl

test: unit signoff

# records outside CI, see doc/runs.md
crossings: cosim
	$(TCLSH) scripts/crossings.tcl

mismatch: cosim
	$(TCLSH) scripts/mismatch.tcl

fullscale: cosim
	$(TCLSH) scripts/fullscale.tcl

# one bench by hand: make bench BENCH=decision CORNER=ss_cold
BENCH ?= convert8
CORNER ?= tt
bench: cosim
	$(TCLSH) scripts/bench.tcl $(BENCH) $(CORNER)

# signoff compares the committed cdac.spice with this fresh copy
generated:
	$(TCLSH) cells/cdac.tcl build/generated/cdac.spice

clean:
	rm -rf build
