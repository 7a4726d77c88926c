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
CROSSING_ROWS := hit_fast,hit_slow,no_hit,latch,az_stability,startup_settle

.PHONY: sweep mismatch crossings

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

# Frame, auto-zero loop and start-up at the crossings of the specification's ranges
# ss_cold at both supplies and ff_hot at the low one come from the CI corners;
# the passives against the transistors need the two corners of mk/corners.toml.
crossings: views
	@mkdir -p build/crossings
	signoff sim $(CORNERS_CONFIG) frame az_loop startup --corner ss_cold --at vdd=1.62,1.98 \
	  -j $(CORNERS_JOBS) --out build/crossings/slow_cold > build/crossings/slow_cold.log 2>&1; echo "crossings: slow_cold exit $$?"
	signoff sim $(CORNERS_CONFIG) frame az_loop startup --corner ff_hot --at vdd=1.62 \
	  -j $(CORNERS_JOBS) --out build/crossings/fast_hot > build/crossings/fast_hot.log 2>&1; echo "crossings: fast_hot exit $$?"
	signoff sim $(CORNERS_CONFIG) frame az_loop startup --corner ss_cold_rc_low,ff_hot_rc_high \
	  -j $(CORNERS_JOBS) --out build/crossings/passives > build/crossings/passives.log 2>&1; echo "crossings: passives exit $$?"
	$(CORNERS_PYTHON) tools/corners.py crossings $(CORNERS_CONFIG) \
	  build/crossings/slow_cold/spec/values.csv build/crossings/fast_hot/spec/values.csv build/crossings/passives/spec/values.csv \
	  --rows $(CROSSING_ROWS) -o build/crossings/crossings.md
