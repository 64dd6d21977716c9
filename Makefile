CORNER ?= tt_1v80_27
VIEW ?= sch
SAMPLES ?=
CODE ?= 0..15
BENCHES ?= ac ring conveyor dac noise thd wakeup pd power notch vret system
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)

.PHONY: all cosim test check tb sweep crossings adc-ramp comp-delay logic flow signoff layout layout-png ext model spectrum record plots datasheet datasheet-check clean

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
# VIEW=model sweeps the real-number model from results/model_CORNER.csv.
sweep: $(if $(filter model,$(VIEW)),,layout)
	tclsh scripts/sweep.tcl $(CODE) $(CORNER) $(VIEW)

# CROSSINGS OUTSIDE CI
crossings:
	tclsh scripts/crossings.tcl

# ADC LINEARITY OUTSIDE CI
adc-ramp: cosim
	tclsh scripts/adc_ramp.tcl tt_1v80_27

# COMPARATOR CLOCK-TO-Q FOR THE ENCODER'S INPUT DELAYS
comp-delay:
	tclsh scripts/comp_delay.tcl

# SIGN-OFF, EVERY CONFIGURATION
signoff: cosim layout
	for config in $(filter-out $(LOCKED),$(CONFIGS)); do signoff run $$config || exit 1; done

check: test datasheet-check signoff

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

# ENCODER BENCH AND FLOW
logic:
	tclsh benches/logic.tcl

flow:
	tclsh benches/flow.tcl

# RECORDED RUNS
# VIEW is extracted or schematic; a signoff sim run also needs COMMAND, the command that made it.
record:
	tclsh scripts/record.tcl $(RUN) $(VIEW) $(if $(COMMAND),-command "$(COMMAND)")

# DATASHEET PLOTS OUTSIDE CI
plots: layout
	tclsh scripts/plots.tcl -corner $(CORNER)

# DATASHEET FROM RECORDED RESULTS
datasheet:
	tclsh scripts/datasheet.tcl

# The committed datasheet must be the one that the recorded results give.
datasheet-check:
	mkdir -p build/datasheet
	cp doc/*.png build/datasheet/
	tclsh scripts/datasheet.tcl -out build/datasheet/datasheet.md
	cmp build/datasheet/datasheet.md doc/datasheet.md

# REAL-NUMBER MODEL
model: layout
	tclsh scripts/model.tcl $(CORNER)

spectrum:
	tclsh scripts/spectrum.tcl $(CORNER)

clean:
	rm -rf build
