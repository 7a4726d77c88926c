# Pixel front-end build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := fe_input fe_disc fe_bias fe_readout fe_colend
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/frontend.toml
CONFIGS := signoff/frontend.toml signoff/fe_core.toml
PIXEL_BENCHES := frame threshold function az_loop history drift startup
BENCH_VIEWS := $(foreach bench,$(PIXEL_BENCHES),--view "$(bench)=extracted core") \
  --view seq_rearm=RTL --view sequencer=RTL --view "flow=routed layout" \
  --view "model=model on the extracted core"

.PHONY: all frame netlists views pytest signoff test results clean

all: frame

# one frame in each mode at tt, with decisions and power
frame: views
	signoff sim $(CONFIG) frame --corner tt | grep -E '^(frame|row) '

views: netlists layout seq-phases seq-cosim

netlists: $(NETLISTS)

# netlist one xschem leaf as a plain subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# fe_core with the leaf subcircuits it instantiates, for LVS of the drawn core
build/netlist/fe_core.spice: spice/fe_core.spice build/netlist/fe_input.spice build/netlist/fe_disc.spice
	@mkdir -p $(@D)
	{ head -n 1 $<; cat $(filter build/%,$^); grep -v '^\.include' $< | tail -n +2; } > $@

include mk/sequencer.mk
include mk/layout.mk
include mk/corners.mk
include mk/flow.mk
include mk/datasheet.mk

# run one deck by hand with plain ngspice, e.g. make hand-frame
# signoff fills in $ROOT for the sequencer image, so the copy gets the project's path.
hand-%: views
	rm -rf build/hand && mkdir -p build/hand/bench
	cp bench/*.sp bench/*.inc build/hand/bench/
	sed -i 's#\$$ROOT#$(CURDIR)#g' build/hand/bench/*
	ln -s $(CURDIR)/spice build/hand/spice
	ln -s $(CURDIR)/build build/hand/build
	cd build/hand/bench && ngspice -b $*.sp

pytest:
	python3 -m pytest -q tests

# every configuration, whole; a failing one stops the target after all have run
signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# results tables of the last sign-off run, for the README
results:
	python3 tools/results.py $(CONFIG) build/signoff/frontend/spec/values.csv \
	  --run "make test (CI)" $(BENCH_VIEWS) -o build/results.md
	python3 tools/results.py signoff/fe_core.toml build/signoff/fe_core/spec/values.csv \
	  --run "make test (CI)" -o build/results_core.md

clean:
	rm -rf build
