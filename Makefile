# -----------------------------------------------------------------------------
# Makefile  Guavel build, tests and sign-off
# -----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/guavel.toml
RTL     := $(sort $(wildcard rtl/*.sv))

.PHONY: all setup osdi test lint unit signoff lane logic corners eyes sweep tables trace plots crossed compare clean

all: osdi

# Python packages and the VCSEL model
setup: build/.python osdi

build/.python: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

osdi: build/osdi/vcsel.osdi

build/osdi/vcsel.osdi: farend/vcsel.va
	mkdir -p build/osdi
	openvaf $< -o $@

# Lint and unit tests, then the whole sign-off, which prints the pending list
test: lint unit signoff

# Every RTL module on its own in Verilator, and the whole logic in Yosys
lint:
	@test -n "$(RTL)" || { echo "lint: no RTL under rtl/" >&2; exit 1; }
	for file in $(RTL); do \
	    verilator --lint-only -Wall -y rtl --top-module $$(basename $$file .sv) $$file || exit 1; \
	done
	yosys -q -p "read_slang $(RTL) --top guavel_logic; proc; check -assert"

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)

# The logic bench, closed around the model
logic: setup
	$(SIGNOFF) sim $(CONFIG) logic

# The lane at tt, printing its figures
lane: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# The lane at one slow and one fast corner
corners: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner ss_hot
	$(SIGNOFF) sim $(CONFIG) lane --corner ff_cold

# The tt eye with emphasis off, PG1 only and all four pulses
eyes: setup
	for codes in off pg1 tt; do \
	    LANE_CODES=tests/cases/codes_$$codes.toml $(SIGNOFF) sim $(CONFIG) lane --corner tt || exit 1; \
	    mkdir -p build/eyes/$$codes; \
	    cp build/signoff/guavel.sim.lane/spec/lane/tt/lane.txt build/signoff/guavel.sim.lane/spec/lane/tt/command.log build/eyes/$$codes/; \
	    cp -r build/signoff/guavel.sim.lane/spec/lane/tt/words build/eyes/$$codes/; \
	done
	$(PYTHON) benches/plot_eyes.py "emphasis off=build/eyes/off" "PG1 only=build/eyes/pg1" "all four pulses=build/eyes/tt"

# Block benches at the crossed corners, outside CI
crossed: setup
	$(PYTHON) benches/crossed.py build/crossed/crossed.rst

# Emphasis schemes against data rate on the model, from the model bench's ss_hot block run
compare: setup
	$(SIGNOFF) sim $(CONFIG) model --corner ss_hot
	$(PYTHON) -m model.compare build/signoff/guavel.sim.model/spec/model/ss_hot/blocks/blocks.json \
	    doc/plots/emphasis_rates.png --run "model bench block run at ss_hot, commit $$(git rev-parse --short HEAD)"

# Code search on the behavioural lane, outside sign-off
sweep: setup
	$(PYTHON) benches/behavioural/sweep_codes.py

# Channel loss plot
plots: setup
	$(PYTHON) farend/plot_channel.py

# Trace ladder from the RLGC constants
trace:
	$(PYTHON) model/channel.py ladder farend/trace.sp

# Sizing tables from ngspice sweeps
tables:
	$(PYTHON) benches/sizing/tables.py

clean:
	rm -rf build
