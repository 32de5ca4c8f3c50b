# SHOAL Makefile: builds what is compiled and runs the tests.
#   make            check the tools SHOAL needs (the C extension joins here with the solver)
#   make test       the unit tests (tcltest, tests/all.tcl)
#   make liberty    the main job on the default specs (bin/shoal all)
#   make clean      remove build/
TCLSH ?= tclsh

.PHONY: all tools test liberty clean

all: tools

tools:
	@for t in $(TCLSH) ngspice sta yosys sha256sum; do \
	    command -v $$t >/dev/null || { echo "make: $$t is missing; run .ci/setup"; exit 1; }; done
	@echo 'package require sha256; package require tcltest' | $(TCLSH) \
	    || { echo "make: tcllib is missing; run .ci/setup"; exit 1; }

test: all
	$(TCLSH) tests/all.tcl

liberty: all
	bin/shoal all

clean:
	rm -rf build
