# nepcorr layouts, netlists, tests and sign-off

PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/nepcorr.toml

.PHONY: all layouts test check-empty-lvs signoff lock clean

all: layouts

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

# Run the unit tests, sign-off, the stand-in checks and the figure comparisons
test: layouts
	$(PYTHON) -m pytest
	signoff run -v $(CONFIG)
	$(MAKE) check-empty-lvs
	$(PYTHON) -m pytest -m after_signoff

check-empty-lvs: $(PYTHON)
	$(PYTHON) -m nepcorr.checks.netlist ptap_ring --build $(BUILD)

signoff: layouts
	signoff run -v $(CONFIG)

# Copy the locked specification into the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
