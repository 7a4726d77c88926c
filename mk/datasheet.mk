# Datasheet curves and generated tables, run outside CI

DATASHEET_DIR := build/datasheet
DATASHEET_CONFIG := mk/datasheet.toml
DATASHEET_VALUES := build/signoff/frontend/spec/values.csv
DATASHEET_CORE_VALUES := build/signoff/fe_core/spec/values.csv
DATASHEET_RUN ?= signoff run
DATASHEET_JOBS ?= 2
DATASHEET_PYTHON ?= python3
DATASHEET_FRAMES := 50,100,200,500,1000,2000
DATASHEET_MODELS := build/signoff/frontend
DATASHEET_VIEWS := $(BENCH_VIEWS) --view "fe_core=drawn layout"

.PHONY: datasheet

# The runs go one after another on at most DATASHEET_JOBS cores. signoff exits
# non-zero when a point misses a row, so each run goes on and the script fails
# instead when a value or a file that it needs is missing.
datasheet: views
	@for file in $(DATASHEET_VALUES) $(DATASHEET_CORE_VALUES); do \
	  test -f $$file || { echo "datasheet: no $$file; make test runs the sign-off that writes it"; exit 1; }; \
	done
	@$(DATASHEET_PYTHON) -c 'import matplotlib' 2>/dev/null || { echo "datasheet: needs matplotlib (python3 -m pip install matplotlib)"; exit 1; }
	@mkdir -p $(DATASHEET_DIR)

# the model bench's files of the same sign-off run, checked before the longer runs
	$(DATASHEET_PYTHON) tools/datasheet.py models $(DATASHEET_MODELS)

# power over frame length and one read's waveforms, at tt
	@echo "datasheet: frame runs over frame_us = $(DATASHEET_FRAMES)"
	@signoff sim $(CONFIG) frame --corner tt --at charge_fc=0 --at fast=0,1 --at frame_us=$(DATASHEET_FRAMES) \
	  -j $(DATASHEET_JOBS) --out $(DATASHEET_DIR)/power > $(DATASHEET_DIR)/power.log 2>&1; echo "datasheet: frame runs exit $$?"
	@echo "datasheet: frame runs with a 0.4 fC hit every frame"
	@signoff sim $(CONFIG) frame --corner tt --at charge_fc=0.4 --at fast=0,1 --at frame_us=100,200 \
	  -j $(DATASHEET_JOBS) --out $(DATASHEET_DIR)/power_hit > $(DATASHEET_DIR)/power_hit.log 2>&1; echo "datasheet: hit frame runs exit $$?"
	@echo "datasheet: waveform runs"
	@signoff sim $(DATASHEET_CONFIG) waves --corner tt --at fast=0,1 --at charge_fc=0,0.4 \
	  -j $(DATASHEET_JOBS) --out $(DATASHEET_DIR)/waves > $(DATASHEET_DIR)/waves.log 2>&1; echo "datasheet: waveform runs exit $$?"

# curves and the generated parts of doc/datasheet.md
	$(DATASHEET_PYTHON) tools/datasheet.py build --config $(CONFIG) --values $(DATASHEET_VALUES) --run "$(DATASHEET_RUN)" \
	  --core-config signoff/fe_core.toml --core-values $(DATASHEET_CORE_VALUES) --core-run "$(DATASHEET_RUN)" \
	  $(DATASHEET_VIEWS) --power $(DATASHEET_DIR)/power/spec/values.csv --frames $(DATASHEET_FRAMES) \
	  --hit-power $(DATASHEET_DIR)/power_hit/spec/values.csv \
	  --waves $(DATASHEET_DIR)/waves --model $(DATASHEET_MODELS) \
	  --doc doc/datasheet.md --plots doc
