# Pixel front-end build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := fe_input fe_disc fe_bias fe_outbuf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/frontend.toml

.PHONY: all frame netlists views pytest signoff test results clean

all: frame

# one frame in each mode at tt, with decisions and power
frame: views
	signoff sim $(CONFIG) frame --corner tt | grep -E '^(frame|row) '

views: netlists seq-phases seq-cosim

netlists: $(NETLISTS)

# netlist one xschem leaf as a plain subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

include mk/sequencer.mk
include mk/corners.mk

pytest:
	python3 -m pytest -q tests

signoff: views
	signoff run $(CONFIG)

test: pytest signoff

# results table of the last sign-off run, for the README
results:
	python3 tools/results.py $(CONFIG) build/signoff/frontend/spec/values.csv \
	  --run "make test (CI)" --view seq_rearm=RTL -o build/results.md

clean:
	rm -rf build
