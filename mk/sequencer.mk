# Sequencer RTL, Icarus runs and phase files

SEQ_IVERILOG ?= iverilog -g2012 -Wall -Ibench
SEQ_VVP ?= vvp -n
SEQ_PYTHON ?= python3
SEQ_RTL := rtl/fe_sequencer.sv bench/seq_cosim.sv
SEQ_PHASES := build/phases/phases.inc

.PHONY: seq-cosim seq-edges seq-rearm seq-phases seq-check

# d_cosim image with seq_cosim as the only top
seq-cosim: build/seq/seq_cosim.vvp

build/seq/seq_cosim.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s seq_cosim -o $@ $^

# Testbench images
build/seq/seq_%_tb.vvp: bench/seq_%_tb.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s seq_$*_tb -o $@ $(SEQ_RTL) $<

# Phase edges of a fast and a slow read after reset
build/seq/seq_edges.log: build/seq/seq_edges_tb.vvp
	$(SEQ_VVP) $< > $@.tmp
	mv $@.tmp $@

seq-edges: build/seq/seq_edges.log
	@cat $<

# Phase sources for SPICE decks
$(SEQ_PHASES): build/seq/seq_edges.log tools/phases.py
	$(SEQ_PYTHON) tools/phases.py $< -o build/phases

seq-phases: $(SEQ_PHASES)

# Re-arm between clock windows
seq-rearm: build/seq/seq_rearm_tb.vvp
	$(SEQ_VVP) $< | tee build/seq/seq_rearm.log

# Self-checking bench and reset test
# Both images are compiled afresh on every run, so a patched copy of the RTL
# is always the one tested.
SEQ_CHECKS := check reset

seq-check:
	@mkdir -p build/seq
	@for bench in $(SEQ_CHECKS); do \
	  echo "compiling seq_$${bench}_tb"; \
	  $(SEQ_IVERILOG) -s seq_$${bench}_tb -o build/seq/seq_$${bench}_tb.vvp \
	    rtl/fe_sequencer.sv bench/seq_$${bench}_tb.sv || exit 1; \
	done
	@for bench in $(SEQ_CHECKS); do \
	  echo "running seq_$${bench}_tb"; \
	  $(SEQ_VVP) build/seq/seq_$${bench}_tb.vvp || exit 1; \
	done
