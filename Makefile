# nepcorr layouts, netlists, tests and sign-off

PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/nepcorr.toml
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

# Cells whose LVS sign-off can't judge, because they hold no device
RING_CELLS := ptap_ring nwell_ring

.PHONY: all layouts tables sizing schematic netlists benches pulse mc test check-empty-lvs check-rings signoff lock dac-sweep trim-drift trim-checks three-period trim-noise trim-wait clean

all: layouts sizing netlists benches pulse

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

# Draw the correlator's schematic and symbol into xschem/ from build/sizing.json (commit them)
schematic: $(PYTHON)
	$(PYTHON) -m nepcorr.schematic --sizing $(BUILD)/sizing.json --out xschem

# Netlist the committed schematic with xschem and check it against the sizing. A schematic that
# the sizing has moved away from fails here, and make schematic redraws it. xschem runs with an empty
# HOME of its own, because it writes ~/.xschem and reads a user's library path from there.
netlists: $(PYTHON)
	$(PYTHON) -m nepcorr.schematic --sizing $(BUILD)/sizing.json --compare xschem
	rm -f $(BUILD)/spice/correlator.spice
	mkdir -p $(BUILD)/spice $(BUILD)/xschem/home
	HOME=$(abspath $(BUILD)/xschem/home) xschem --rcfile $$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
		-q -x -n -s --tcl 'set top_is_subckt 1' --netlist_path $(BUILD)/spice \
		--netlist_filename correlator.spice xschem/correlator.sch
	$(PYTHON) -m nepcorr.schematic --sizing $(BUILD)/sizing.json --check $(BUILD)/spice/correlator.spice

# Write the benches' include of sized figures
benches: $(PYTHON)
	$(PYTHON) -m nepcorr.benches --sizing $(BUILD)/sizing.json --out $(BUILD)/bench

# Run the pulse bench at tt on the schematic and print its figures
pulse: netlists benches
	signoff sim $(CONFIG) pulse --corner tt --schematic

# Run the unit tests, sign-off, the own checks and the figure comparisons
test: layouts sizing netlists benches
	$(PYTHON) -m pytest
	signoff run -v $(CONFIG)
	$(EMPTY_LVS)
	$(RINGS)
	$(PYTHON) -m pytest -m after_signoff

EMPTY_LVS = $(PYTHON) -m nepcorr.checks.netlist $(RING_CELLS) --build $(BUILD)

# Run the guard-ring check on the GDS of every default cell, with the rings its primitive draws
RINGS = @test -n "$(KLAYOUT_PYTHON)" || { echo "FAIL: set PYTHON_EXE to a Python with the klayout module"; exit 1; }; \
	targets=$$($(PYTHON) -m nepcorr list --rings --gds $(BUILD)/gds) || exit 1; \
	echo "checking the rings of:" $$targets; \
	$(KLAYOUT_PYTHON) nepcorr/checks/rings.py $$targets

check-empty-lvs: layouts
	$(EMPTY_LVS)

check-rings: layouts
	$(RINGS)

signoff: layouts
	signoff run -v $(CONFIG)

# Run the LO-only row with 300 mismatch samples at each of MC_CORNERS through signoff sim
MC_CORNERS ?= tt ss_cold ff_hot
mc: netlists benches
	@status=0; for corner in $(MC_CORNERS); do $(PYTHON) -m nepcorr.mc --corner $$corner || status=1; done; exit $$status

# Copy the locked specification into the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Sweep the trim DAC's codes around the middle with 30 mismatch seeds at tt and ss_cold
dac-sweep: $(PYTHON)
	$(PYTHON) -m nepcorr.dac_sweep --out $(BUILD)/dac_sweep

# Trim drift over temperature with 30 mismatch seeds, hand checks at tt, and three periods in one run
trim-drift: $(PYTHON)
	$(PYTHON) -m nepcorr.trim_study drift --out $(BUILD)/trim_study

trim-checks: $(PYTHON)
	$(PYTHON) -m nepcorr.trim_study checks --out $(BUILD)/trim_study

three-period: $(PYTHON)
	$(PYTHON) -m nepcorr.trim_study three-period --out $(BUILD)/trim_study

# Noise of one window and of a mean of 32 at every corner, from a .noise run of the whole cell
trim-noise: $(PYTHON)
	$(PYTHON) -m nepcorr.trim_noise --out $(BUILD)/trim_noise

# Wait before the first trim reading, after power-up and after IBIAS returns, at every corner
trim-wait: $(PYTHON)
	$(PYTHON) -m nepcorr.trim_wait --out $(BUILD)/trim_wait

clean:
	rm -rf $(BUILD)
