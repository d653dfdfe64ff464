# ======================================================================
# Makefile  build, characterise and sign off the gucap cells
# ======================================================================

PYTHON  := build/venv/bin/python
CELLS   := gu_fill_3 gu_xdecap_4 gu_xdecap_8 gu_xdecap_16 gu_xdecap_lc_8 gu_xdecap_pp_8 gu_xdecap_pps_8 \
           gu_gdecap_12 gu_gdecap_24
CONFIG  := signoff/gucap.toml
KIT     := $(addprefix sky130_fd_sc_hd__,decap_3 decap_4 decap_6 decap_8 decap_12)

# worker pool of the characterisation and NUM_CORES of the block flow
JOBS    ?= $(shell nproc)

.PHONY: lib test pytest block flow bench gds views extract models liberty sizing study gating datasheet update venv clean

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------

venv: build/venv/installed

build/venv/installed: pyproject.toml
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# ----------------------------------------------------------------------
# Cells and views
# ----------------------------------------------------------------------

gds: venv
	$(PYTHON) -m gucap gds $(if $(CELL),$(CELL),$(CELLS))

views: venv
	$(PYTHON) -m gucap views

# the kit's decaps are the equal-width fills that the benches compare with,
# and every width of them is a candidate of the block's fill
extract: gds
	signoff extract $(CONFIG)
	signoff extract $(CONFIG) $(KIT)

# the NQS and scaled copies of the kit's models; the characterisation writes them too
models: venv
	$(PYTHON) -m gucap models

liberty: extract
	$(PYTHON) -m gucap liberty --workers $(JOBS)

lib: gds views liberty

# start-up aid sweep in schematic, then on the extracted cells
sizing: extract
	$(PYTHON) -m gucap.sizing
	$(PYTHON) -m gucap.sizing --extracted

# droop study on the schematics of every planned cell, at tt and ss
study: venv
	$(PYTHON) -m gucap study

# header against footer and the header oxide trials on the schematics, at tt under both charge models
gating: venv
	$(PYTHON) -m gucap gating

# copies the built views over the committed ones
update: lib
	$(PYTHON) -m gucap update

datasheet: venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[doc]"
	$(PYTHON) -m gucap datasheet

# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

# The fill step reads the Liberty and cell table of this build, so the
# flow starts only after characterisation. The flow's own Makefile runs
# one stage at a time, because its targets break under -j.
FLOW_LOGS := build/block/logs/sky130hd/gcd/base

block: lib
	$(MAKE) --no-print-directory flow

flow: venv
	rm -rf build/block
	mkdir -p build/block
	$(MAKE) --no-print-directory -j1 -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block \
	    RESULTS_DIR=$(CURDIR)/build/block GUCAP_ROOT=$(CURDIR) GUCAP_PYTHON=$(CURDIR)/$(PYTHON) \
	    GUCAP_CELLS="$(CELLS)" NUM_CORES=$(JOBS) > build/block/flow.log 2>&1 \
	    || { tail -n 40 build/block/flow.log; exit 1; }
	cat build/block/reports/sky130hd/gcd/base/gucap_fill.rpt
	python3 $(FLOW_HOME)/util/genElapsedTime.py -d $(FLOW_LOGS)

# fill planning time on the committed gcd floor tiled 1 x 1 to 8 x 8
bench: venv
	$(PYTHON) -m gucap.fillbench

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

pytest: venv
	$(PYTHON) -m pytest -q tests

# each stage prints its wall time, against which the CI budget is kept
timed = start=$$(date +%s); $(2); status=$$?; \
        echo "test: $(1) took $$(($$(date +%s) - start)) s"; exit $$status

# pytest and the block flow share the cores, then the whole sign-off
test:
	@$(call timed,make lib,$(MAKE) --no-print-directory lib)
	@$(call timed,pytest beside the block flow,$(MAKE) --no-print-directory --output-sync=target -j2 pytest flow)
	@$(call timed,signoff run,signoff run $(CONFIG))

clean:
	rm -rf build/gds build/lef build/verilog build/lib build/extracted build/sim build/signoff build/block
