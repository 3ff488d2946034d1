# egret-taps: IHP SG13G2 timing tile. `make help` lists the targets.
SHELL := /bin/bash
.DEFAULT_GOAL := help

# The machine's $PDK names another kit: this project always uses ihp-sg13g2 and finds
# it through $PDK_ROOT (taken from the environment, else the usual install places).
export PDK := ihp-sg13g2
PDK_ROOT ?= $(firstword $(foreach d,$(HOME)/.ciel $(HOME)/.volare /foss/pdks /usr/local/share/pdk,$(if $(wildcard $(d)/ihp-sg13g2),$(d))))
export PDK_ROOT

PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
# One worker per core unless told (CI machines may have 2)
EGRET_WORKERS ?= $(shell nproc)
export EGRET_WORKERS

# make tile / make quick: SET=<PVT set of spec/egret_taps.yaml> (default typical), ONLY=<bench,...>
# (default: every bench; quick: its own list). Any other variable on the command line (CORNER=...,
# a typo) is an error naming the ones this Makefile takes, never ignored.
SET ?= typical
ONLY ?=
MAKE_VARS := SET ONLY PDK_ROOT EGRET_WORKERS PYTHON_BASE VERSION UNMET PY VENV STAMP
PVT_SETS = $(shell sed -n '/^pvt_sets:/,/^[a-z]/s/^  \([a-z_0-9]*\):.*/\1/p' spec/egret_taps.yaml | grep -vx layout)
cmdline_vars := $(foreach v,$(.VARIABLES),$(if $(filter command line,$(origin $(v))),$(v)))
unknown_vars := $(filter-out $(MAKE_VARS),$(cmdline_vars))
ifneq ($(unknown_vars),)
$(error $(foreach v,$(unknown_vars),$(v)=$($(v))): not a variable of this Makefile; it takes SET=<PVT set: $(strip $(PVT_SETS))> and ONLY=<bench,...> (make tile, make quick), PDK_ROOT=<the folder that holds $(PDK)/>, EGRET_WORKERS=<n>, PYTHON_BASE, VERSION and UNMET (make release))
endif
ifneq ($(filter command line,$(origin SET) $(origin ONLY)),)
ifneq ($(filter-out tile quick,$(MAKECMDGOALS)),)
$(error SET= and ONLY= choose what make tile and make quick run; make $(filter-out tile quick,$(MAKECMDGOALS)) takes neither)
endif
endif
# The kit, before anything runs: one line naming the path tried and how to set it
KIT_GOALS := venv tile quick test signoff analysis pareto views
ifneq ($(filter $(KIT_GOALS),$(MAKECMDGOALS)),)
ifeq ($(PDK_ROOT),)
$(error kit $(PDK) not found: PDK_ROOT is not set and none of $(HOME)/.ciel $(HOME)/.volare /foss/pdks /usr/local/share/pdk holds it; set PDK_ROOT to the folder that holds $(PDK)/ (make tile PDK_ROOT=<folder>, or export PDK_ROOT=<folder>))
else ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/.),)
$(error kit $(PDK) not found: tried $(PDK_ROOT)/$(PDK); set PDK_ROOT to the folder that holds $(PDK)/ (make tile PDK_ROOT=<folder>, or export PDK_ROOT=<folder>))
endif
endif

$(STAMP): pyproject.toml
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "kit $(PDK) not found: set PDK_ROOT"; exit 1; }
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	@touch $@

venv: $(STAMP) ## create .venv and install the Python dependencies from pyproject.toml

tile: $(STAMP) ## main job: every bench at typical (SET=, ONLY=), figures beside limits, hand-over set in build/handover/<set>/ (~76 min on 2 cores)
	$(PY) -m egret_taps.flow --set '$(SET)' --handover $(if $(ONLY),--only '$(ONLY)')

quick: $(STAMP) ## element and line at typical on the schematic, short forms (SET=, ONLY=); no DLL, no extraction (~3 min on 2 cores)
	$(PY) -m egret_taps.flow --set '$(SET)' --quick $(if $(ONLY),--only '$(ONLY)')

test: $(STAMP) ## the tests (= CI): every bench at typical/slow-cold/fast-hot, 30-seed MC, planted faults
	$(PY) -m pytest -q -rA --durations=15 tests

signoff: $(STAMP) ## full PVT (5 x 3 x 3), 30 MC at extreme corners, DRC, LVS, PEX, re-simulation, datasheet
	$(PY) -m egret_taps.analysis.devices --set signoff
	$(PY) -m egret_taps.layout.signoff
	$(PY) -m egret_taps.flow --set signoff
	$(PY) -m egret_taps.views.datasheet

analysis: $(STAMP) ## hand analysis report (docs/analysis.md figures regenerated under build/)
	$(PY) -m egret_taps.analysis.report

clean: ## remove build/ (generated files only)
	rm -rf build

distclean: clean ## remove build/ and .venv
	rm -rf $(VENV)

unmet: $(STAMP) ## print spec/unmet.yaml: every figure not met, row not measured, item of the specification not built
	$(PY) -m egret_taps.unmet

VERSION ?= $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
# The gate (egret_taps/release.py) tags the commit it checked. It reads only the committed
# spec/unmet.yaml: UNMET=<another file> is handed to it and refused.
release: $(STAMP) ## tag v$(VERSION): clean tree at the commit of the last full `make test`, green, committed list = its list, only figures out of reach (3 attempts)
	$(PY) -m egret_taps.release $(if $(UNMET),--list '$(UNMET)') --tag v$(VERSION)

help: ## this list
	@grep -E '^[a-zA-Z_-]+:.*?## ' $(MAKEFILE_LIST) | awk -F':.*?## ' '{printf "  make %-10s %s\n", $$1, $$2}'

.PHONY: venv tile quick test signoff analysis clean distclean help unmet release

pareto: $(STAMP) ## energy-delay sizing descent of the element (milestone-1 record; ~15 min on 8 cores)
	$(PY) -m egret_taps.analysis.pareto

datasheet: $(STAMP) ## refresh docs/img's plots from build/, regenerate docs/datasheet.md from spec + the figures of the last runs (build/figures)
	$(PY) -m egret_taps.views.datasheet

.PHONY: pareto datasheet

views: $(STAMP) ## hand-over views: LEF abstract of the tile (build/views/egret_tile.lef + docs/egret_tile.lef)
	$(PY) -m egret_taps.views.lef --docs

.PHONY: views
