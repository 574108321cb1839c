# ifripple: the cell library, its views and its sign-off

PYTHON      ?= python3.11
VENV        ?= .venv
VENV_HDL    ?= .venv-hdl21
PY          := $(VENV)/bin/python
PY_HDL      := $(VENV_HDL)/bin/python
TOOLS       := magic netgen ngspice signoff

CELLS       := ifr_tap ifr_fill_1 ifr_fill_2 ifr_fill_4 ifr_fill_8 ifr_cdone ifr_instage ifr_mdslice ifr_carry
GDS_DIR     ?= build/gds
NETLIST_DIR ?= netlists
LEF_DIR     ?= lef
VERILOG_DIR ?= verilog

.PHONY: all tools venv netlists gds lef verilog lib macro wrapper datasheets alu test check clean

all: netlists gds lef verilog

# tools and venvs, never skipped
tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not on PATH; ifripple needs it (README, Tools)" >&2; exit 1; }; \
	done
	@test -x $(PY) || { echo "error: no venv $(VENV); run 'make venv'" >&2; exit 1; }
	@test -x $(PY_HDL) || { echo "error: no venv $(VENV_HDL); run 'make venv'" >&2; exit 1; }

venv:
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m venv $(VENV_HDL)
	$(PY_HDL) -m pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt

# views
netlists: tools
	$(PY_HDL) -m ifripple.circuits $(NETLIST_DIR) $(CELLS)

gds: tools
	$(PY) -m ifripple.sticks $(CELLS:%=cells/%.stick) -o $(GDS_DIR)

lef: gds
	@mkdir -p $(LEF_DIR)
	$(PY) -m ifripple.views.lef --site $(LEF_DIR)/ifr_site.lef
	@for cell in $(CELLS); do \
	  $(PY) -m ifripple.views.lef --gds $(GDS_DIR)/$$cell.gds --stick cells/$$cell.stick -o $(LEF_DIR)/$$cell.lef || exit 1; \
	done

verilog: tools
	$(PY) -m ifripple.views.verilog $(VERILOG_DIR)

lib macro wrapper datasheets alu:
	@echo "error: 'make $@' is not built yet; signoff/pending lists it" >&2; exit 1

# tests and sign-off
test: tools
	$(PY) -m pytest -q tests --ignore=tests/test_circuits.py
	$(PY_HDL) -m pytest -q tests/test_circuits.py

check: test gds
	$(MAKE) --no-print-directory netlists lef verilog NETLIST_DIR=build/netlists LEF_DIR=build/lef VERILOG_DIR=build/verilog
	signoff run signoff/ifripple.toml

clean:
	rm -rf build
