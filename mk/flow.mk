# Stock OpenROAD flow of the sequencer

.PHONY: flow-check

# routed sequencer, its slack at the slow and fast corners and its violations
flow-check:
	flow/run.sh
