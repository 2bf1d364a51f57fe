# OGRIS: `make` builds every cell (venvs first), `make test` runs the test suite.
PY311 ?= $(shell command -v python3.11 2>/dev/null || echo /root/.pyenv/versions/3.11.7/bin/python3.11)
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV  := .venv
PEX   := .venv-pex
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python
export TMPDIR ?= /tmp
# ngspice is built with OpenMP: busy-waiting threads slow parallel decks ~25x on 2 cores
export OMP_WAIT_POLICY ?= PASSIVE
# glibc's baseline exp/log/pow on every CPU: the FMA/AVX2 variants change simulated last digits
# from machine to machine (see ogris/__init__.py; the same value as ogris.LIBM_PIN)
export GLIBC_TUNABLES := glibc.cpu.hwcaps=-AVX,-AVX2,-FMA,-FMA4

.PHONY: all cells test schematics clean datasheets block libcheck release goals
all: cells datasheets

cells: $(VENV)/.ok $(PEX)/.ok
	$(VENV)/bin/ogris build --all

# one datasheet per inverter (charge study, MC, DC, pictures) into build/datasheets/
DATASHEET_CELLS = $(foreach t,cmos st nstvb,$(foreach d,1 2 4 8,ogris_$(t)_inv_x$(d)))
datasheets: cells
	for c in $(DATASHEET_CELLS); do $(VENV)/bin/ogris datasheet $$c || exit 1; done

# pytest's slowest tests printed at the end (0: every test, as bench/ci_time.py asks for its profile)
DURATIONS ?= 12
test: $(VENV)/.ok $(PEX)/.ok
	$(VENV)/bin/python -m pytest -q -ra --durations=$(DURATIONS) tests

schematics: $(VENV)/.ok
	$(VENV)/bin/python tools/mkschematics.py

$(VENV)/.ok: pyproject.toml
	$(PY311) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

# klayout-pex needs Python 3.12: a venv of its own, used through its `kpex` command
$(PEX)/.ok:
	$(PY312) -m venv $(PEX)
	$(PEX)/bin/pip install -q klayout-pex==0.6.12 klayout==0.30.12
	touch $@

clean:
	rm -rf build

# post-layout comparison report (kpex extraction + benches, cached in build/) and Verilog models
.PHONY: compare-report verilog
compare-report: $(VENV)/.ok $(PEX)/.ok
	$(VENV)/bin/python -m ogris.compare --function inv --report reports/compare-inv.md

verilog: $(VENV)/.ok
	$(VENV)/bin/python -m ogris.views.verilog

# the demonstrator through OpenROAD-flow-scripts ($FLOW_HOME), kit DRC and LVS on the merged GDS,
# OpenSTA at typ, slow and fast (block/spec.toml: each with its Liberty and RC corner, setup and
# hold); one summary line (build/block/summary.json).
# HYBRID=1: the hybrid block instead (kit cells, OGRIS latches; build/block_hybrid).
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
block: $(VENV)/.ok
	$(VENV)/bin/python block/run.py $(if $(filter 1,$(HYBRID)),--hybrid)

# the independent Liberty check, every cell of every library: reports/libcheck.md; the test harness's
# planted faults (damaged copies of each library) through the same check: reports/libcheck-faults.md
JOBS ?= $(shell nproc)
libcheck: $(VENV)/.ok $(PEX)/.ok
	$(VENV)/bin/python bench/libcheck_report.py -j $(JOBS) --report reports/libcheck.md
	$(VENV)/bin/python tests/faults/libfaults.py -j $(JOBS) --report reports/libcheck-faults.md

# the goals (goals.toml): every one met or NOT MET, with the value its report holds
goals: $(VENV)/.ok
	$(VENV)/bin/ogris goals

# a release is tagged only while no goal is NOT MET (goals.toml: a miss is listed, never hidden)
release: $(VENV)/.ok
	@echo "$(VERSION)" | grep -Eq '^[0-9]+[.][0-9]+[.][0-9]+$$' || { echo "make release: VERSION must be MAJOR.MINOR.PATCH (got '$(VERSION)')" >&2; exit 2; }
	$(VENV)/bin/ogris goals --strict --not-met
	git tag -a v$(VERSION) -m "OGRIS $(VERSION)"
