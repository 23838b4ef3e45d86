PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: gds layout-png

gds: build/gds/fillin_core.gds

# the layout script reads gds through gdstk; the kit's pcells need klayout's python
build/gdstk.stamp:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --no-cache-dir gdstk==1.0.2
	touch $@

# the script reads every device's size and nets from the cells
build/gds/fillin_core.gds: layout/fillin_core.py $(wildcard cells/*.spice) build/gdstk.stamp
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE to a python with the klayout module"; exit 1; }
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) layout/fillin_core.py

layout-png: build/gds/fillin_core.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py build/gds/fillin_core.gds doc/fillin_core_layout.png

# the layout test builds the layout
pytest: build/gdstk.stamp
