# Budl: standard cells for IHP SG13G2, generated from hand-written CDL.
#   make          set up, build every cell (both engines, DRC, LVS), views, Liberty
#   make test     fast unit tests, then the sign-off run (DRC, LVS, XOR, simulation, planted faults)
#   make unmet    the rows of targets.toml that this checkout's runs do not meet (printed last by CI)
# Needs PDK_ROOT (the kit), PYTHON_EXE (the python of the kit's KLayout decks), magic, ngspice,
# iverilog, yosys, sta, openroad on PATH (all on the machine; nothing of theirs is copied here).

PYTHON    ?= python3.11
VENV      := .venv
PY        := $(VENV)/bin/python
# klayout-pex needs Python 3.12: a python3.12 on PATH, else pyenv's newest 3.12 (its shim needs no HOME).
KPEX_PYTHON ?= $(shell PYENV_VERSION=3.12 python3.12 -c 'import sys; print(sys.executable)' 2>/dev/null)
KPEX_VENV := build/kpex-venv
# No pip cache: it would go into HOME, and CI runs with an empty one.
PIP_INSTALL := bin/pip install --quiet --no-cache-dir --disable-pip-version-check
BUDL      := PYTHONPATH=$(CURDIR) $(PY) -m budl
JOBS      ?= $(shell nproc)
# One run per invocation of make (budl.stages): every stage, test result and figure record of
# this invocation carries BUDL_RUN, and only the latest run's records are evidence for the unmet
# list.  Sub-makes and .ci/run pass theirs down; `:=` fixes it once here.
ifndef BUDL_RUN
BUDL_RUN := $(shell date -u +%Y%m%dT%H%M%S)-$(shell echo $$PPID)
endif
export BUDL_RUN
JUNIT     := build/junit/$(BUDL_RUN)
# Each step of `make test` runs as a timed stage (build/stages.jsonl; `make stages` tabulates them).
STAGE     := PYTHONPATH=$(CURDIR) $(PYTHON) -m budl.stages run

export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR := /tmp
export PYTHONHASHSEED := 0
# What tools would write into HOME goes under build/ (CI runs with an empty HOME): Matplotlib's
# config and font cache, KLayout's home (ORFS's `klayout -zz` makes one), Yosys's command history.
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export KLAYOUT_HOME := $(CURDIR)/build/klayout
export XDG_STATE_HOME := $(CURDIR)/build/state

.PHONY: all setup kpex tech calibrate cells drc lvs xor extract lib views block d3l unit signoff test stages unmet release clean

all: cells drc lvs xor lib views
	@cat reports/cells.md

setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(STAGE) setup -- $(VENV)/$(PIP_INSTALL) -r requirements.txt
	touch $@

# klayout-pex in a venv of its own (build/kpex-venv): the sign-off tests extract a kit cell with it.
kpex: $(KPEX_VENV)/.done
$(KPEX_VENV)/.done: requirements-kpex.txt
	@test -n "$(KPEX_PYTHON)" || { echo "make kpex: no Python 3.12 (no python3.12 on PATH, no pyenv 3.12); set KPEX_PYTHON=/path/to/python3.12" >&2; exit 1; }
	rm -rf $(KPEX_VENV)
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(STAGE) kpex -- $(KPEX_VENV)/$(PIP_INSTALL) -r requirements-kpex.txt
	touch $@

tech: setup
	$(BUDL) tech --dump > build/tech.txt 2>&1 || (cat build/tech.txt; false)
	@tail -n 8 build/tech.txt

# No flip-flop may duplicate a shipped one (function against the kit's Liberty): checked before any layout.
cells: setup
	$(STAGE) ffcheck -- $(PY) -m budl.ffcheck
	$(STAGE) cells -- $(PY) -m budl cells -j $(JOBS)

drc: setup
	$(STAGE) drc -- $(PY) -m budl drc

lvs: setup
	$(STAGE) lvs -- $(PY) -m budl lvs

xor: setup
	$(STAGE) xor -- $(PY) -m budl xor

extract: setup
	$(BUDL) extract

# Stages too: what they record (build/lib/ and its cells, the LEF's pin access) is evidence of their run.
lib: setup
	$(STAGE) lib -- $(PY) -m budl lib -j $(JOBS)

views: setup
	$(STAGE) views -- $(PY) -m budl.views --gds 'build/gds/{cell}.gds' --shipped sg13g2_a22oi_1 sg13g2_inv_1

# Every version to the final GDS, signed off; D3L against Domino on the routed arrays.
BLOCK_ARGS ?=
block: setup
	$(STAGE) block -- $(PY) -m budl.block $(BLOCK_ARGS)

# D3L against Domino on the extracted cells: reports/d3l_vs_domino.md, build/d3l_waveforms.png
d3l: setup
	PYTHONPATH=$(CURDIR) $(PY) -m budl.d3l_report --jobs $(JOBS)

unit: setup
	$(STAGE) unit -- $(PY) -m pytest -q tests/unit --junitxml=$(JUNIT)/unit.xml

# The sign-off tier rebuilds every cell from source, then runs the kit's checks on the result.
signoff: setup kpex
	$(MAKE) cells drc lvs xor
	$(STAGE) signoff -- $(PY) -m pytest -q -n $(JOBS) tests/signoff --junitxml=$(JUNIT)/signoff.xml

test: unit signoff

# This host's speed on a fixed single-core workload (budl.calibration: one ngspice run, one Python
# loop, the fastest of a few repeats), recorded in this run; .ci/run runs it before `make test`.
# Standard library only, so it needs no venv and times nothing but the workload.
calibrate:
	$(STAGE) calibrate -- $(PYTHON) -m budl.calibration

# The latest run's stages in minutes and calibration units, and the sign-off groups.
stages:
	@PYTHONPATH=$(CURDIR) $(PYTHON) -m budl.stages table

# Not a gate: the honest record of what is not yet met (targets.toml, evidence from build/).
unmet: setup
	@PYTHONPATH=$(CURDIR) $(PY) -m budl.unmet

# lef/, lib/, verilog/, cdl/, the GDS and datasheets as build/release/budl-<version>.tar.gz,
# refused while the unmet list holds a row.
release: setup
	PYTHONPATH=$(CURDIR) $(PY) -m budl.release

clean:
	rm -rf build
