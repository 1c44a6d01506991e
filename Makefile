SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
SEQUENCES := readwrite column sense startup idle
STIMULI := $(patsubst %,build/benches/%_stim.spice,$(SEQUENCES) checkerboard hold energy)
CONFIGS := $(wildcard signoff/*.toml)

# a whole-macro ngspice run holds about 2.9 GB once the kit's models are expanded, so the
# sign-off runs as many at once as there are cores and as the free memory holds at 3.5 GB
# each. JOBS=2 gives the two-core figure of CPU time
MEMORY_JOBS = $(shell awk '/MemAvailable/ {n = int($$2 / 3500000); print (n < 1) ? 1 : n}' /proc/meminfo)
CORES = $(shell nproc)
JOBS ?= $(shell echo $$(( $(MEMORY_JOBS) < $(CORES) ? $(MEMORY_JOBS) : $(CORES) )))

.PHONY: all build netlists regular stimuli test tcltest signoff pending reference crossings setup-hold idle model-sweep clean

all: build
	signoff sim signoff/rutsa.toml readwrite --corner tt

build: netlists stimuli layout lvs_schematic

netlists: $(NETLISTS)

stimuli: $(STIMULI)

# leaf schematics become flat subcircuits of their own name
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# the regular hierarchy netlists are typed out, and committed
regular:
	for name in column array row_decoder; do \
	  tclsh tcl/netlists.tcl $$name > spice/$$name.spice || exit 1; done

build/benches/checkerboard.seq: tcl/patterns.tcl
	@mkdir -p build/benches
	tclsh tcl/patterns.tcl checkerboard > $@

build/benches/%_stim.spice: benches/%.seq tcl/stimulus.tcl tcl/sequence.tcl
	@mkdir -p build/benches
	tclsh tcl/stimulus.tcl $< > $@

# the energy sequence ends with a seeded random run of writes and reads. The deck's windows
# are set for this word count
ENERGY_SEED := 1226
ENERGY_WORDS := 2
build/benches/energy.seq: benches/energy.seq tcl/random_reads.tcl Makefile
	@mkdir -p build/benches
	{ cat benches/energy.seq; tclsh tcl/random_reads.tcl $(ENERGY_SEED) $(ENERGY_WORDS); } > $@

build/benches/energy_stim.spice: build/benches/energy.seq tcl/stimulus.tcl tcl/sequence.tcl
	tclsh tcl/stimulus.tcl $< > $@

build/benches/checkerboard_stim.spice: build/benches/checkerboard.seq tcl/stimulus.tcl tcl/sequence.tcl
	tclsh tcl/stimulus.tcl $< > $@

# the hold bench's pins come from flip-flops clocked ahead of clk
build/benches/hold_stim.spice: benches/hold.seq tcl/stimulus.tcl tcl/sequence.tcl
	@mkdir -p build/benches
	tclsh tcl/stimulus.tcl -flops $< > $@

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

# the sign-off integration settings against gear at a 20 ps step with no device bypass,
# readwrite, column and energy at tt, 27 C and vhl_sel 0; outside CI. A missed row ends
# signoff sim with an error and is no reason to stop; a missing run or figure stops the compare
REFERENCE_BENCHES := readwrite column energy
REFERENCE_POINT := --corner tt --samples 0 --at temp=27 --at vhl_sel=0
reference: build
	rm -rf build/reference
	-signoff sim signoff/rutsa.toml $(REFERENCE_BENCHES) $(REFERENCE_POINT) -j $(JOBS) --out build/reference/settings
	sed 's/^options = .*/options = "klu method=gear"/' signoff/rutsa.toml > build/reference.toml
	-signoff sim build/reference.toml $(REFERENCE_BENCHES) $(REFERENCE_POINT) --at maxstep=20p \
	  -j $(JOBS) --out build/reference/fine
	tclsh tcl/reference.tcl build/reference/settings build/reference/fine

# each block's shortest bench once at the crossings of the specified ranges, with the
# upper threshold pair and at the crossing's own temperature; outside CI. A missed row is
# recorded in the log and the next crossing runs
CROSSINGS := ss_hot_low:105 sf_cold_low:-40 ff_hot_low:105 fs_hot_high:105 ff_cold_high:-40 \
  tt_rc_high:27 tt_rc_low:27
# signoff's capacitance corner leaves every wire capacitor nominal, so the slow and fast ends
# also run with the estimated wire scaled by wire_scale
WIRE_CROSSINGS := ss_hot_low:105:1.15 ff_cold_high:-40:0.85
crossings: build
	rm -rf build/crossings
	mkdir -p build/crossings
	for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; temp=$${crossing#*:}; \
	  signoff sim benches/crossings.toml offset --corner $$corner --samples 0 \
	    --out build/crossings/$$corner/offset; \
	  signoff sim benches/crossings.toml column readwrite --corner $$corner --samples 0 \
	    --at temp=$$temp --at vhl_sel=1 -j $(JOBS) --out build/crossings/$$corner/benches; \
	done 2>&1 | tee build/crossings/crossings.log
	for crossing in $(WIRE_CROSSINGS); do \
	  corner=$${crossing%%:*}; rest=$${crossing#*:}; temp=$${rest%%:*}; scale=$${rest#*:}; \
	  signoff sim benches/crossings.toml column readwrite --corner $$corner --samples 0 \
	    --at temp=$$temp --at vhl_sel=0,1 --at wire_scale=$$scale -j $(JOBS) \
	    --out build/crossings/$${corner}_wire/benches; \
	done 2>&1 | tee -a build/crossings/crossings.log

# the model's access time at tt across supply and temperature from its block runs alone,
# and its plot against the readwrite runs of a sign-off folder; outside CI. The block mode
# prints no model_agreement figure, so signoff sim ends with an error that is no reason to
# stop, while tcl/sweep.tcl stops on a missing run or figure. $(PYTHON_EXE) has no
# matplotlib here, so the plot takes python3
READWRITE_RUNS ?= build/signoff/rutsa/spec/readwrite
model-sweep: build
	rm -rf build/model_sweep
	sed 's|command = "tclsh tcl/model.tcl"|command = "tclsh tcl/model.tcl -blocks"|' signoff/rutsa.toml \
	  > build/model_sweep.toml
	-signoff sim build/model_sweep.toml model --corner tt --samples 0 --at vdd=1.62,1.8,1.98 \
	  --at temp=-40,27,105 -j $(JOBS) --out build/model_sweep
	tclsh tcl/sweep.tcl build/model_sweep > build/model_sweep.txt
	cat build/model_sweep.txt
	python3 doc/plots/access_time.py build/model_sweep.txt $(READWRITE_RUNS) doc/plots/access_time.png

clean:
	rm -rf build

# setup and hold of the pins at every corner, outside CI: a bisection of the lead of the
# input flops' clock over clk in the input, control and decode fixture, three corners at once
CORNERS := tt ss_cold ff_hot fs_cold sf_hot
setup-hold: build
	@mkdir -p build/setuphold
	@printf '%s\n' $(CORNERS) | xargs -P 3 -I{} tclsh tcl/setuphold.tcl {} build/setuphold
	@cat $(patsubst %,build/setuphold/%/result.txt,$(CORNERS))

# drawn sense slice and its LVS reference
.PHONY: layout lvs_schematic slice_plot

layout: build/layout/slice.gds

SLICE_LEAVES := colmux sense_amp schmitt_buffer detector
SLICE_NETLISTS := $(patsubst %,build/netlist/%.spice,$(SLICE_LEAVES))

# the script reads each device's size from its leaf netlist
build/layout/slice.gds: layout/slice.tcl $(SLICE_NETLISTS)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/slice.tcl > build/layout/slice.log 2>&1 || { tail -5 build/layout/slice.log; exit 1; }
	@grep '^slice:' build/layout/slice.log || { grep -i error build/layout/slice.log; rm -f $@; exit 1; }

# the drawn slice's LVS reference, which the benches take extracted
lvs_schematic: build/lvs/slice.spice

build/lvs/slice.spice: $(SLICE_NETLISTS) spice/slice.spice
	@mkdir -p build/lvs
	cat $^ > $@

slice_plot: build/layout/slice.gds
	$(PYTHON_EXE) layout/plot.py build/layout/slice.gds doc/plots/slice_layout.png

# idle supply current at every corner with the clock stopped low, once the macro has settled;
# outside CI, because the tail is 600 ns of the whole macro
idle: build
	rm -rf build/idle
	set -o pipefail; for corner in $(CORNERS); do \
	  signoff sim benches/idle.toml idle --corner $$corner --samples 0 --out build/idle/$$corner || exit 1; \
	done 2>&1 | tee build/idle.log | grep '^idle '

.PHONY: noise sense-sweep plots

# input-referred noise of the amplifier from .noise, an estimate, at tt and ss_cold; outside CI
noise: build
	rm -rf build/noise
	for corner in tt ss_cold; do \
	  signoff sim benches/noise.toml noise --corner $$corner --samples 0 --out build/noise/$$corner || exit 1; \
	done

# the sense bench at several clock periods, tt, outside CI. Each variant's window covers its
# own four reads, from the fourth rising edge to the eighth
SENSE_PERIODS := 15 20 25 40 60 100
SWEEP := build/sense_sweep

sense-sweep: build
	rm -rf $(SWEEP)
	mkdir -p $(SWEEP)
	echo 'include = "signoff/rutsa.toml"' > $(SWEEP)/sweep.toml
	for period in $(SENSE_PERIODS); do \
	  sed "s/^period 20$$/period $$period/" benches/sense.seq > $(SWEEP)/sense_$$period.seq; \
	  grep -q "^period $$period$$" $(SWEEP)/sense_$$period.seq || exit 1; \
	  tclsh tcl/stimulus.tcl $(SWEEP)/sense_$$period.seq > $(SWEEP)/sense_$${period}_stim.spice || exit 1; \
	  start=$$(awk "BEGIN {print 3.5 * $$period}"); stop=$$(awk "BEGIN {print 7.5 * $$period}"); \
	  sed -e "s|build/benches/sense_stim.spice|$(SWEEP)/sense_$${period}_stim.spice|" \
	    -e "s/from=70n to=150n/from=$${start}n to=$${stop}n/" benches/sense.sp > $(SWEEP)/sense_$$period.sp; \
	  test $$(grep -c "from=$${start}n to=$${stop}n" $(SWEEP)/sense_$$period.sp) -eq 4 || exit 1; \
	  printf '\n[[bench]]\nname = "sense_%s"\ndeck = "%s/sense_%s.sp"\n' $$period $(SWEEP) $$period >> $(SWEEP)/sweep.toml; \
	done
	signoff sim $(SWEEP)/sweep.toml $(patsubst %,sense_%,$(SENSE_PERIODS)) --corner tt --samples 0 \
	  -j $(JOBS) --out $(SWEEP)/runs

# datasheet plots from a sign-off run folder and the sense sweep; outside CI
RUNS ?= build/signoff/rutsa
READ_START_NS ?= 290
# matplotlib is installed for the plain python3 here, not for $(PYTHON_EXE)
PLOT_PYTHON ?= python3

plots:
	$(PLOT_PYTHON) doc/plots/read_word63.py $(RUNS)/spec/readwrite/tt/readwrite.dat $(READ_START_NS) doc/plots/read_word63_tt.png
	$(PLOT_PYTHON) doc/plots/pd_margin.py $(RUNS) doc/plots/pd_margin.png
	$(PLOT_PYTHON) doc/plots/offset_histogram.py $(RUNS) doc/plots/offset_histogram.png
	$(PLOT_PYTHON) doc/plots/sense_energy.py $(SWEEP)/runs doc/plots/sense_energy.png
