# ---------------------------------------------------------------------------
# Makefile  updrail views, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAGE   = /usr/bin/time -f "stage $(1): %e s wall, %U s user, %S s system"
COMMA  := ,

.PHONY: all views gds lef access guard lib block converter-block row-study trim-study delta-study margin-study hardening-study dff-study kit-comparison lclayout lclayout-0.29 unit test signoff pending commit-views clean

all: views block
	$(MAKE) guard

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

views: gds lef access lib

gds: $(VENV)/ready
	$(call STAGE,cell generation) $(PY) -m updrail.layout.build --out build/gds

lef: gds
	$(call STAGE,lef) $(PY) -m updrail.views.lef --gds build/gds --out build/lef

access: lef
	$(call STAGE,access) $(PY) -m updrail.views.access --gds build/gds --report build/access/report.txt

# extraction by signoff, characterisation at both corners, Liberty and the Verilog models from it,
# and the kit's gates extracted beside them for the energy benches' comparison
CHARACTERISED := cmos2ddpl_1 inv_2 ddpl_nand2_1 ddpl_xor2_1 ddpl_dff_1
KIT_COMPARED  := sg13g2_nand2_1 sg13g2_xor2_1 sg13g2_inv_1

lib: lef
	$(call STAGE,extraction and characterisation) sh -c 'signoff extract signoff/updrail.toml $(CHARACTERISED) $(KIT_COMPARED) && \
	    $(PY) -m updrail.sim.characterise && $(PY) -m updrail.models.liberty && $(PY) -m updrail.models.verilog'

# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

# The flow reads the committed LEF and Liberty, which the rebuilt check holds
# equal to the views just built, and the stream reads the cells' built GDS.
block: gds
	rm -rf build/block
	$(call STAGE,block place$(COMMA) route and stream) sh -c '$(PY) -m updrail.block.netlist && \
	    openroad -exit -no_init flow/adder2_core.tcl && $(PY) -m updrail.block.stream'

# The converter at its parameter file's setting, with its LEF copied over the
# committed one because the flow reads lef/, then the block and both extractions.
# The block's netlist goes over cells/adder2_core.spice too, because the
# extraction compares the layout with that copy, which holds the converter.
# It runs in copies of the project (the delta_below_tcrit fault, make margin-study),
# so it has no prerequisite that could reinstall the environment, and src comes first
# on the path because the environment's own install points at another tree.
converter-block: export PYTHONPATH = src
converter-block:
	$(PY) -m updrail.circuits.delayline
	$(PY) -m updrail.layout.build --out build/gds
	$(PY) -m updrail.views.lef --gds build/gds --out build/lef
	cp build/lef/cmos2ddpl_1.lef lef/
	rm -rf build/block
	$(PY) -m updrail.block.netlist
	cp build/block/adder2_core.spice cells/
	openroad -exit -no_init flow/adder2_core.tcl
	$(PY) -m updrail.block.stream
	signoff extract signoff/updrail.toml cmos2ddpl_1 adder2_core

# the deck judges the cells and the routed block; make block runs first when the block is missing
BLOCK_GDS := build/block/adder2_core.gds
BLOCK_DEF := build/block/adder2_core.def

$(BLOCK_GDS): | gds
	$(MAKE) block

guard: gds $(BLOCK_GDS)
	$(call STAGE,guard deck) $(PY) rules/guard.py --gds build/gds --block-gds $(BLOCK_GDS) --block-def $(BLOCK_DEF) \
	    --report build/guard/report.txt

# ---------------------------------------------------------------------------
# Studies
# ---------------------------------------------------------------------------

# every cell drawn on each candidate row height, judged by signoff's drawn checks
row-study: $(VENV)/ready
	rm -rf build/row
	$(PY) -m updrail.studies.row_height prepare
	for candidate in build/row/h*; do \
	    [ -f $$candidate/signoff/row.toml ] || continue; \
	    (cd $$candidate && signoff run signoff/row.toml --only drc,abutment,lvs,lef > signoff.txt 2>&1); \
	done
	$(PY) -m updrail.studies.row_height summarise

# the converter at every trim of its stage count, judged by signoff's drawn checks,
# the pin access check and the guard deck on its extracted netlist
trim-study: $(VENV)/ready
	rm -rf build/trim
	$(PY) -m updrail.studies.trim prepare
	for setting in build/trim/t*; do \
	    [ -f $$setting/signoff/trim.toml ] || continue; \
	    (cd $$setting && signoff run signoff/trim.toml --only drc,abutment,lvs,lef,original > signoff.txt 2>&1; \
	     signoff extract signoff/trim.toml cmos2ddpl_1 > extract.txt 2>&1; \
	     PYTHONPATH=$(CURDIR)/src $(CURDIR)/$(PY) $(CURDIR)/rules/guard.py --cells cells/cells.toml \
	         --gds build/gds --report guard.txt --netlist build/extracted/cmos2ddpl_1.spice \
	         --netlist-cell cmos2ddpl_1 > guard.out 2>&1); \
	done
	$(PY) -m updrail.studies.trim summarise

# the converter's delta against its stages and trim, extracted for each setting, and the slow corner's t_crit of both paths from the extracted gates
delta-study: gds
	signoff extract signoff/updrail.toml ddpl_nand2_1 ddpl_xor2_1 inv_2
	$(PY) -m updrail.studies.delta

# adder2_core's own margin at the slow corner for each converter setting of
# MARGIN_SETTINGS (stages:trim), each in a copy of the project rebuilt by
# converter-block; the figures are added to build/margin/summary.txt
MARGIN_SETTINGS ?= 2:0 2:1 2:2 1:11 1:12

margin-study: $(VENV)/ready
	mkdir -p build/margin
	for setting in $(MARGIN_SETTINGS); do \
	    stages=$${setting%:*}; trim=$${setting#*:}; copy=build/margin/s$${stages}_t$${trim}; \
	    rm -rf $$copy && mkdir -p $$copy && git ls-files -z | xargs -0 cp --parents -t $$copy && ln -s $(CURDIR)/$(VENV) $$copy/$(VENV); \
	    printf 'stages = %s\ntrim = %s\n' $$stages $$trim > $$copy/cells/cmos2ddpl_1.toml; \
	    (cd $$copy && $(MAKE) converter-block > build.log 2>&1 && \
	     signoff sim signoff/updrail.toml block_margin --corner slow_1p08V_125C > sim.txt 2>&1); \
	    grep '^block_margin' $$copy/sim.txt | sed "s/^/$$stages $$trim /" >> build/margin/summary.txt \
	        || echo "$$stages $$trim failed, see $$copy" >> build/margin/summary.txt; \
	done
	cat build/margin/summary.txt

# capacitance on X and X_N of the extracted ddpl_nand2_1 that brings their critical
# charge to the target at the slow corner, with its cost in delay, energy and area
hardening-study: $(VENV)/ready
	rm -rf build/hardening
	$(PY) -m updrail.studies.hardening

# the flip-flop's three circuit forms as schematics at both corners, with D
# from the extracted converter and inv_2 loads, and the chosen form
dff-study: gds
	signoff extract signoff/updrail.toml cmos2ddpl_1 inv_2
	rm -rf build/dff
	$(PY) -m updrail.studies.dff

# the committed Liberty beside the kit's at one grid point
kit-comparison: $(VENV)/ready
	$(PY) -m updrail.studies.kit_comparison

lclayout: $(VENV)/ready
	$(PY) -m updrail.layout.lclayout_trial inv_2 ddpl_nand2_1 ddpl_xor2_1

# lclayout 0.0.18 fails under klayout 0.30, so its trial is repeated with 0.29
LCVENV := build/lclayout-venv

$(LCVENV)/ready:
	$(PYTHON) -m venv $(LCVENV)
	$(LCVENV)/bin/pip install --quiet --disable-pip-version-check lclayout==0.0.18 klayout==0.29.12
	touch $@

lclayout-0.29: $(VENV)/ready $(LCVENV)/ready
	$(PY) -m updrail.layout.lclayout_trial --lclayout $(LCVENV)/bin/lclayout inv_2 ddpl_nand2_1 ddpl_xor2_1

commit-views: lef lib block
	$(MAKE) guard
	cp build/lef/*.lef lef/
	cp build/block/adder2_core.spice cells/
	cp build/guard/report.txt doc/guard.txt
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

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

# the pending list is printed even when sign-off fails, and the failure is kept
test: unit
	rm -rf build/gds build/lef build/access build/guard build/charz build/lib build/verilog build/extracted build/block
	$(MAKE) views
	$(MAKE) block
	$(MAKE) guard
	$(MAKE) signoff; status=$$?; $(MAKE) pending; exit $$status

clean:
	rm -rf build
