# Corner sweeps, mismatch seeds and crossings, run outside CI

empty :=
space := $(empty) $(empty)
comma := ,
CORNERS_CONFIG := mk/corners.toml
CORNERS_JOBS ?= 2
CORNERS_PYTHON ?= python3
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEP_VDD := 1.62,1.8,1.98
SWEEP_TEMP := 0,27,70
MISMATCH_CORNERS := ss_cold ff_hot
MISMATCH_SAMPLES := 20
CROSSING_BENCHES := frame az_loop startup readout column column_victim
CROSSING_ROWS := hit_fast,hit_slow,no_hit,latch,az_stability,startup_settle,readout_keeper,readout_settle,column_function,column_victim
COLUMN_CORNERS := sf_cold,sf_hot,fs_cold,fs_hot
VICTIM_FINE := build/victim_fine

.PHONY: sweep mismatch crossings column-corners victim-fine

# Threshold over supply and temperature at each process
# signoff exits non-zero when a point misses its row, so each run goes on and
# the table script fails instead when a point has no value.
sweep: views
	@mkdir -p build/sweep
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim $(CONFIG) threshold --corner $$corner --at vdd=$(SWEEP_VDD) --at temp=$(SWEEP_TEMP) \
	    --samples 0 -j $(CORNERS_JOBS) --out build/sweep/$$corner > build/sweep/$$corner.log 2>&1; \
	  echo "sweep: $$corner exit $$?"; \
	done
	$(CORNERS_PYTHON) tools/corners.py sweep $(CONFIG) $(SWEEP_CORNERS:%=build/sweep/%/spec/values.csv) \
	  --corners $(subst $(space),$(comma),$(SWEEP_CORNERS)) --vdd $(SWEEP_VDD) --temp $(SWEEP_TEMP) -o build/sweep/sweep.md

# Fixed mismatch seeds at the slow and fast corners in both modes
mismatch: views
	@mkdir -p build/mismatch
	for corner in $(MISMATCH_CORNERS); do \
	  signoff sim $(CORNERS_CONFIG) threshold --corner $$corner --samples $(MISMATCH_SAMPLES) \
	    -j $(CORNERS_JOBS) --out build/mismatch/$$corner > build/mismatch/$$corner.log 2>&1; \
	  echo "mismatch: $$corner exit $$?"; \
	done
	$(CORNERS_PYTHON) tools/corners.py mismatch $(CORNERS_CONFIG) $(MISMATCH_CORNERS:%=build/mismatch/%/spec/values.csv) \
	  --corners $(subst $(space),$(comma),$(MISMATCH_CORNERS)) --mean-row threshold_mean_modes \
	  --sigma-row threshold_sigma_modes --samples $(MISMATCH_SAMPLES) -o build/mismatch/mismatch.md

# Shortest bench of each block at the crossings of the specification's ranges
# ss_cold at both supplies and ff_hot at the low one come from the CI corners;
# the passives against the transistors need the two corners of mk/corners.toml.
crossings: views
	@mkdir -p build/crossings
	signoff sim $(CORNERS_CONFIG) $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.62,1.98 \
	  -j $(CORNERS_JOBS) --out build/crossings/slow_cold > build/crossings/slow_cold.log 2>&1; echo "crossings: slow_cold exit $$?"
	signoff sim $(CORNERS_CONFIG) $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.62 \
	  -j $(CORNERS_JOBS) --out build/crossings/fast_hot > build/crossings/fast_hot.log 2>&1; echo "crossings: fast_hot exit $$?"
	signoff sim $(CORNERS_CONFIG) $(CROSSING_BENCHES) --corner ss_cold_rc_low,ff_hot_rc_high \
	  -j $(CORNERS_JOBS) --out build/crossings/passives > build/crossings/passives.log 2>&1; echo "crossings: passives exit $$?"
	$(CORNERS_PYTHON) tools/corners.py crossings $(CORNERS_CONFIG) \
	  build/crossings/slow_cold/spec/values.csv build/crossings/fast_hot/spec/values.csv build/crossings/passives/spec/values.csv \
	  --rows $(CROSSING_ROWS) -o build/crossings/crossings.md

# Column bench with the cross processes at both ends of the range, both modes
column-corners: views
	@mkdir -p build/column_corners
	signoff sim $(CORNERS_CONFIG) column --corner $(COLUMN_CORNERS) -j $(CORNERS_JOBS) \
	  --out build/column_corners/runs > build/column_corners/runs.log 2>&1; echo "column-corners: exit $$?"
	$(CORNERS_PYTHON) tools/corners.py crossings $(CORNERS_CONFIG) build/column_corners/runs/spec/values.csv \
	  --rows column_function -o build/column_corners/column_corners.md
	grep -HE '^(vss_bounce|vdd_drop)_' build/column_corners/runs/spec/column/*/run.log

# Victim case at reltol 1e-4 and chgtol 1e-16, tt in fast mode
# The copy names its includes from the project's root, because it is read from build/.
victim-fine: views
	@mkdir -p $(VICTIM_FINE)
	sed -e 's/ reltol=1e-3 / reltol=1e-4 /' -e 's/ chgtol=1e-15 / chgtol=1e-16 /' -e 's#^\.include \([a-z_]*\.inc\)#.include $(CURDIR)/bench/\1#' \
	  -e 's#^\.include \.\./#.include $(CURDIR)/#' bench/column_victim.sp > $(VICTIM_FINE)/column_victim_fine.sp
	grep -q '^\.option .* reltol=1e-4 .* chgtol=1e-16 ' $(VICTIM_FINE)/column_victim_fine.sp
	printf 'include = "$(CORNERS_CONFIG)"\n\n[[bench]]\nname = "column_victim_fine"\ndeck = "$(VICTIM_FINE)/column_victim_fine.sp"\n' \
	  > $(VICTIM_FINE)/victim_fine.toml
	signoff sim $(VICTIM_FINE)/victim_fine.toml column_victim_fine --corner tt --at fast=1 -j 1 \
	  --out $(VICTIM_FINE)/run > $(VICTIM_FINE)/run.log 2>&1; echo "victim-fine: exit $$?"
	grep -h '^victim_shift_fc = ' $(VICTIM_FINE)/run/spec/column_victim_fine/*/run.log
