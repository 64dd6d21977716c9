CORNER ?= tt_1v80_27
VIEW ?= sch
SAMPLES ?=
CODE ?= 0..15
BENCHES ?= ac ring conveyor dac noise thd wakeup pd power notch vret system
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)

.PHONY: all cosim test check tb sweep crossings adc-ramp signoff layout layout-png ext model datasheet clean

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
sweep: layout
	tclsh scripts/sweep.tcl $(CODE) $(CORNER)

# CROSSINGS OUTSIDE CI
crossings:
	tclsh scripts/crossings.tcl

# ADC LINEARITY OUTSIDE CI
adc-ramp: cosim
	tclsh scripts/adc_ramp.tcl tt_1v80_27

# SIGN-OFF, EVERY CONFIGURATION
signoff: cosim layout
	for config in $(filter-out $(LOCKED),$(CONFIGS)); do signoff run $$config || exit 1; done

check: test signoff

# DRAWN FILTER CORE
MAGIC := magic -dnull -noconsole -rcfile $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	$(MAGIC) layout/fcore.tcl < /dev/null
	test -s build/layout/fcore.gds

layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/fcore.gds -rd png=doc/fcore_layout.png

ext: layout
	signoff run signoff/fcore.toml --only drc,lvs,pex
	signoff extract signoff/fcore.toml fcore

# NOT BUILT YET
# These stop with an error until they exist; signoff/pending lists them.
model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
