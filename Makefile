SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
SEQUENCES := readwrite column zerosplit energy sense startup
STIMULI := $(patsubst %,build/benches/%_stim.spice,$(SEQUENCES) checkerboard)
CONFIGS := $(wildcard signoff/*.toml)

# a whole-macro ngspice run holds about 2.9 GB once the kit's models are expanded, so the
# sign-off runs no more at once than the free memory holds at 3.5 GB each
MEMORY_JOBS = $(shell awk '/MemAvailable/ {n = int($$2 / 3500000); print (n < 1) ? 1 : n}' /proc/meminfo)
CORES = $(shell nproc)
JOBS ?= $(shell echo $$(( $(MEMORY_JOBS) < $(CORES) ? $(MEMORY_JOBS) : $(CORES) )))

.PHONY: all build netlists schematics regular stimuli test tcltest signoff pending clean

all: build
	signoff sim signoff/rutsa.toml readwrite --corner tt

build: netlists stimuli

netlists: $(NETLISTS)

stimuli: $(STIMULI)

# leaf schematics become flat subcircuits of their own name
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# leaf schematics are typed out from their device tables, and committed
schematics:
	for table in xschem/devices/*.txt; do \
	  tclsh tcl/schematic.tcl $$table > xschem/$$(basename $$table .txt).sch || exit 1; done

# the regular hierarchy netlists are typed out too, and committed
regular:
	for name in column array row_decoder; do \
	  tclsh tcl/netlists.tcl $$name > spice/$$name.spice || exit 1; done

build/benches/checkerboard.seq: tcl/patterns.tcl
	@mkdir -p build/benches
	tclsh tcl/patterns.tcl checkerboard > $@

build/benches/%_stim.spice: benches/%.seq tcl/stimulus.tcl tcl/sequence.tcl
	@mkdir -p build/benches
	tclsh tcl/stimulus.tcl $< > $@

build/benches/checkerboard_stim.spice: build/benches/checkerboard.seq tcl/stimulus.tcl tcl/sequence.tcl
	tclsh tcl/stimulus.tcl $< > $@

# the pending list is printed whatever the verdict, and the verdict decides the exit
test: build tcltest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

tcltest:
	tclsh tests/all.tcl

# every configuration runs whole; the verdict of each is its last line
signoff: build
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "signoff run -j $(JOBS) $$config"; \
	  signoff run -j $(JOBS) $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

# drawn sense slice and its LVS reference
.PHONY: layout lvs_schematic slice_plot

layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/slice.tcl > build/layout/slice.log 2>&1 || { tail -5 build/layout/slice.log; exit 1; }
	@tail -1 build/layout/slice.log

# the slice's wire capacitors are estimates that the extraction replaces, so the reference leaves them out
SLICE_LEAVES := colmux sense_amp schmitt_upper schmitt_lower detector

lvs_schematic: build/lvs/slice.spice

build/lvs/slice.spice: $(patsubst %,build/netlist/%.spice,$(SLICE_LEAVES)) spice/slice.spice
	@mkdir -p build/lvs
	{ cat $(filter build/netlist/%,$^); awk 'tolower($$1) !~ /^c/' spice/slice.spice; } > $@

slice_plot: build/layout/slice.gds
	$(PYTHON_EXE) layout/plot.py build/layout/slice.gds doc/plots/slice_layout.png

# the slice's configuration judges the drawn layout against its LVS reference
signoff: layout lvs_schematic
