# necsar build and verification

TCLSH ?= tclsh

.PHONY: all cosim cdac convert generated unit signoff test clean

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

# signoff compares the committed cdac.spice with this fresh copy
generated:
	$(TCLSH) cells/cdac.tcl build/generated/cdac.spice

clean:
	rm -rf build
