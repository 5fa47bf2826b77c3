# Atigm: set-up, typical-corner results, tests and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/atigm.toml
CELLS := atigm_core atigm_casbias atigm_c1 atigm_sink
MACRO_CONFIG := signoff/atigm_macro.toml
BENCHES := trim supply drift sink startup loopgain iq rspan model off wake sleep rewake leak gain noise psrr match seq decide states selftrim startup_cal
export PATH := $(abspath $(BIN)):$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: setup tables build layout layout-png typical test pytest signoff crossings supply-sweep datasheet clean

$(BIN)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet -r requirements.txt
	touch $@

setup: $(BIN)/.ready

# gm/ID tables from the kit's models
tables: setup
	$(BIN)/python scripts/gmid.py

# the trim array, typed out again for signoff to compare with the committed one, and the layouts
build: setup
	$(BIN)/python scripts/rtrim.py --output build/spice/atigm_rtrim.spice
	$(MAKE) layout

# the drawn cells' GDS from the kit's device generators (Magic) and their scripts in layout/
layout: setup
	$(BIN)/python layout/atigm_core.py --output build/layout/atigm_core.gds
	$(BIN)/python layout/atigm_casbias.py --output build/layout/atigm_casbias.gds
	$(BIN)/python layout/atigm_c1.py --output build/layout/atigm_c1.gds
	$(BIN)/python layout/atigm_sink.py --output build/layout/atigm_sink.gds
	$(BIN)/python layout/atigm.py --output build/layout/atigm.gds

# the plan views in doc/
layout-png: layout
	@for cell in $(CELLS) atigm; do $(BIN)/python layout/plot.py $$cell || exit 1; done

# every bench once at the typical corner
typical: build
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done
	@echo "Model against the extracted core at tt (model bench):"
	@$(BIN)/python -m measure.model build/signoff/atigm.sim.model/spec/model/tt/model_compare.txt

pytest: build
	$(BIN)/python -m pytest -q -rx tests

signoff: build
	@for cell in $(CELLS); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(MACRO_CONFIG)
	signoff run $(CONFIG)
	@echo "Model against the extracted core at tt (model bench):"
	@$(BIN)/python -m measure.model build/signoff/atigm/spec/model/tt/model_compare.txt
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

# short benches at the crossings the sign-off corners leave out, nominal sample only (not in CI)
crossings: build
	$(BIN)/python scripts/crossings.py crossings

# lowest supply at which start-up, trim and the sinks hold, at ss and tt (not in CI)
supply-sweep: build
	$(BIN)/python scripts/crossings.py supply

# the datasheet's plots in doc/, from signoff sim runs kept in build/datasheet/ (not in CI)
datasheet: build
	$(BIN)/python scripts/datasheet.py

clean:
	rm -rf build $(VENV)
