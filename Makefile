# ======================================================================
# Makefile  build, characterise and sign off the gucap cells
# ======================================================================

PYTHON  := build/venv/bin/python
CELLS   := gu_fill_3 gu_xdecap_4 gu_xdecap_8 gu_xdecap_16 gu_xdecap_lc_8 gu_xdecap_pp_8
CONFIG  := signoff/gucap.toml
KIT     := $(addprefix sky130_fd_sc_hd__,decap_4 decap_8 decap_12)

.PHONY: lib test gds views extract liberty sizing study datasheet update venv clean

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

# the kit's decaps are the equal-width fills that the benches compare with
extract: gds
	signoff extract $(CONFIG)
	signoff extract $(CONFIG) $(KIT)

liberty: extract
	$(PYTHON) -m gucap liberty

lib: gds views liberty

# start-up aid sweep in schematic, then on the extracted cells
sizing: extract
	$(PYTHON) -m gucap.sizing
	$(PYTHON) -m gucap.sizing --extracted

# droop study on the schematics of every planned cell, at tt and ss
study: venv
	$(PYTHON) -m gucap study

# copies the built views over the committed ones
update: lib
	$(PYTHON) -m gucap update

datasheet: venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[doc]"
	$(PYTHON) -m gucap datasheet

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: lib
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build/gds build/lef build/verilog build/lib build/extracted build/sim build/signoff
