CORNER ?= tt_1v80_27
VIEW ?= sch
SAMPLES ?=
CODE ?= 0..15
BENCHES ?= ac noise thd wakeup pd power notch vret system
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)

.PHONY: all cosim test check tb sweep signoff layout ext model datasheet clean

all: cosim

# ENCODER FOR NGSPICE
cosim: build/cosim/enc6.vvp

build/cosim/enc6.vvp: rtl/enc6.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

# MEASUREMENT TESTS
test:
	tclsh tests/all.tcl

# BENCHES AT ONE CORNER
tb: cosim
	tclsh scripts/tb.tcl $(CORNER) $(VIEW) "$(SAMPLES)" $(BENCHES)

# F0 AND Q AGAINST CODE
sweep:
	tclsh scripts/sweep.tcl $(CODE) $(CORNER)

# SIGN-OFF, EVERY CONFIGURATION
signoff: cosim
	for config in $(filter-out $(LOCKED),$(CONFIGS)); do signoff run $$config || exit 1; done

check: test signoff

# NOT BUILT YET
# These stop with an error until they exist; signoff/pending lists them.
layout ext model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
