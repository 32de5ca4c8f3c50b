# SHOAL build and test

TCLSH ?= tclsh
CC ?= gcc
TCL_CONFIG ?= /usr/lib/tcl8.6/tclConfig.sh

# Never add -march=native: gcc 12 miscompiles under it on some hosts
CFLAGS ?= -O2
SOLVER = build/lib/libshoalfd.so
SAMPLER = build/lib/libshoalsample.so

.PHONY: all setup tools solver run test clean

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
	@$(MAKE) --no-print-directory solver

# Build the field solver and the sampler against Tcl's stubs, each with its source's
# digest compiled in. They are two libraries, so that a change to the sampler leaves the
# solver's digest, and with it the solve cache, as it is.
solver: $(SOLVER) $(SAMPLER)

build/lib/libshoal%.so: src/%.c
	@mkdir -p build/lib
	. $(TCL_CONFIG) && $(CC) -std=c99 $(CFLAGS) -fPIC -Wall -Wextra -DUSE_TCL_STUBS \
	    -DSHOAL_$$(echo $* | tr a-z A-Z)_SOURCE='"'"$$(sha256sum $< | cut -c1-64)"'"' \
	    $$TCL_INCLUDE_SPEC -shared -o $@.part $< $$TCL_STUB_LIB_SPEC -lm
	@mv $@.part $@

run: tools
	bin/shoal all

test: tools
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
