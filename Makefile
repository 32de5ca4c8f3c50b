# SHOAL build and test

TCLSH ?= tclsh

.PHONY: all setup tools run test clean

all: tools

# Install what is missing, as root or through sudo
setup:
	@if ! .ci/setup --check >/dev/null 2>&1; then \
	    if [ "$$(id -u)" = 0 ]; then .ci/setup; else sudo -E .ci/setup; fi; \
	fi

tools: setup
	@for t in $(TCLSH) ngspice sta yosys signoff; do \
	    command -v $$t >/dev/null || { echo "make: $$t is missing"; exit 1; }; done
	@echo 'package require sha256; package require tcltest; exit [expr {!$$::sha2::accel(critcl)}]' \
	    | $(TCLSH) || { echo "make: tcllib with its critcl accelerators is missing"; exit 1; }

run: tools
	bin/shoal all

test: tools
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
