SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/senseamp.toml
WHOLE := amp offset tone pd

.PHONY: all build typ corners wake core model test pytest signoff seq tables clean

all: build

build: build/python.stamp seq tables gds

# the python packages that the measurement code and its tests import
build/python.stamp:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest
	touch $@

include rtl/rtl.mk
include sizing/sizing.mk
include layout/layout.mk
include flow/flow.mk

# the whole circuit at the typical corner
typ: build/python.stamp seq gds
	for bench in $(WHOLE); do $(SIGNOFF) sim $(CONFIG) $$bench --corner typ || exit 1; done

# every bench at every corner, with the mismatch set
corners: build
	$(SIGNOFF) run $(CONFIG)

# the drawn core: its layout and its own sign-off
core: build/python.stamp seq gds
	$(SIGNOFF) run signoff/fillin_core.toml

# the model bench at every corner with the mismatch set, then the largest tone below 5 kHz against
# input frequency, held and with fill-in, into build/model/
model: build/python.stamp gds
	$(SIGNOFF) sim $(CONFIG) model --corner typ,slow,fast --samples 8 --out build/model/runs
	$(PYTHON) model/sweep.py --out build/model build/model/runs

wake: build/python.stamp seq gds
	for corner in typ slow fast; do $(SIGNOFF) sim $(CONFIG) amp --corner $$corner || exit 1; done

pytest: build/python.stamp
	$(PYTHON) -m pytest -q tests

signoff: build
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; $(SIGNOFF) run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
