# nepcorr layouts, netlists, tests and sign-off

PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/nepcorr.toml
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

# Cells whose LVS sign-off can't judge, because they hold no device
RING_CELLS := ptap_ring nwell_ring

.PHONY: all layouts tables sizing test check-empty-lvs check-rings signoff lock clean

all: layouts sizing

# Install the package and its test tools into a local venv
$(PYTHON): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

# Draw every primitive's default cell and write its netlist
layouts: $(PYTHON)
	$(PYTHON) -m nepcorr build --build $(BUILD)
	$(PYTHON) -m nepcorr list

# Sweep the gm/ID tables into nepcorr/tables (committed; not run by CI)
tables: $(PYTHON)
	$(PYTHON) -m nepcorr.gmid sweep --out nepcorr/tables

# Size the correlator at every corner and write build/sizing.json
sizing: $(PYTHON)
	$(PYTHON) -m nepcorr.sizing --out $(BUILD)/sizing.json

# Run the unit tests, sign-off, the own checks and the figure comparisons
test: layouts sizing
	$(PYTHON) -m pytest
	signoff run -v $(CONFIG)
	$(EMPTY_LVS)
	$(RINGS)
	$(PYTHON) -m pytest -m after_signoff

EMPTY_LVS = $(PYTHON) -m nepcorr.checks.netlist $(RING_CELLS) --build $(BUILD)

# Run the guard-ring check on the GDS of every default cell
RINGS = @test -n "$(KLAYOUT_PYTHON)" || { echo "FAIL: set PYTHON_EXE to a Python with the klayout module"; exit 1; }; \
	cells=$$($(PYTHON) -m nepcorr list --names) || exit 1; \
	echo "checking the rings of: $$cells"; \
	$(KLAYOUT_PYTHON) nepcorr/checks/rings.py $$(for cell in $$cells; do echo $(BUILD)/gds/$$cell.gds; done)

check-empty-lvs: layouts
	$(EMPTY_LVS)

check-rings: layouts
	$(RINGS)

signoff: layouts
	signoff run -v $(CONFIG)

# Copy the locked specification into the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
