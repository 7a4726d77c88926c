# Sequencer RTL, Icarus runs and phase files

SEQ_IVERILOG ?= iverilog -g2012 -Wall -Ibench
SEQ_VVP ?= vvp -n
SEQ_PYTHON ?= python3
SEQ_RTL := rtl/fe_sequencer.sv
SEQ_COSIM := build/seq/seq_cosim.vvp build/seq/seq_column_cosim.vvp
SEQ_PHASES := build/phases/phases.inc

.PHONY: seq-cosim seq-edges seq-rearm seq-phases seq-check

# d_cosim images, one column for the pixel benches and six for the column bench
seq-cosim: $(SEQ_COSIM)

$(SEQ_COSIM): build/seq/%.vvp: bench/%.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s $* -o $@ $(SEQ_RTL) $<

# Testbench images
build/seq/seq_%_tb.vvp: bench/seq_%_tb.sv $(SEQ_RTL) bench/seq_cosim.sv bench/seq_names.svh
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s seq_$*_tb -o $@ $(SEQ_RTL) bench/seq_cosim.sv $<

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
	    $(SEQ_RTL) bench/seq_$${bench}_tb.sv || exit 1; \
	done
	@for bench in $(SEQ_CHECKS); do \
	  echo "running seq_$${bench}_tb"; \
	  $(SEQ_VVP) build/seq/seq_$${bench}_tb.vvp || exit 1; \
	done
