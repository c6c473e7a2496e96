# ---------------------------------------------------------------------------
# Makefile  updrail views, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAGE   = /usr/bin/time -f "stage $(1): %e s wall, %U s user, %S s system"

.PHONY: all views gds lef lclayout lclayout-0.29 unit test signoff pending commit-views clean

all: views

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(call STAGE,install) $(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

views: gds lef

gds: $(VENV)/ready
	$(call STAGE,cell generation) $(PY) -m updrail.build --out build/gds

lef: gds
	$(call STAGE,lef) $(PY) -m updrail.lef --gds build/gds --out build/lef

lclayout: $(VENV)/ready
	$(PY) -m updrail.lctry inv_2 ddpl_nand2_1

# lclayout 0.0.18 fails under klayout 0.30, so its trial is repeated with 0.29
LCVENV := build/lclayout-venv

$(LCVENV)/ready:
	$(PYTHON) -m venv $(LCVENV)
	$(LCVENV)/bin/pip install --quiet --disable-pip-version-check lclayout==0.0.18 klayout==0.29.12
	touch $@

lclayout-0.29: $(VENV)/ready $(LCVENV)/ready
	$(PY) -m updrail.lctry --lclayout $(LCVENV)/bin/lclayout inv_2 ddpl_nand2_1

commit-views: lef
	cp build/lef/*.lef lef/

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

unit: $(VENV)/ready
	$(call STAGE,unit tests) $(PY) -m pytest -q

signoff:
	$(call STAGE,signoff) signoff run signoff/updrail.toml

pending:
	@echo "--- signoff/pending ---"
	@cat signoff/pending

test: unit
	rm -rf build/gds build/lef
	$(MAKE) views
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build
