# ----------------------------------------------------------------------------
# Makefile    Apsel library build, tests and sign-off
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
STAGE   := scripts/stage
CELLS   := aplv_inv_s1 aplv_tap
TAP     := aplv_tap

GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/cells/%.lef) build/lef/aplv_site.lef

export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all venv layouts lefs views test signoff check clean

all: venv layouts lefs

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps --no-build-isolation -e .
	touch $@

# ----------------------------------------------------------------------------
# Layouts and abstracts
# ----------------------------------------------------------------------------

.SECONDEXPANSION:

layouts: $(GDS)

build/gds/%.gds: cells/$$*/$$*.py apsel/*.py $(VENV)/.done
	$(PYTHON) $< -o $@

lefs: $(LEF)

build/lef/cells/%.lef: build/gds/%.gds cells/$$*/$$*.cdl apsel/lef.py
	$(PYTHON) -m apsel.lef --cell $* --gds $< --cdl cells/$*/$*.cdl $(if $(filter $*,$(TAP)),--tap) -o $@

build/lef/aplv_site.lef: apsel/template.py apsel/lef.py $(VENV)/.done
	$(PYTHON) -m apsel.lef --site -o $@

# Copies the rebuilt abstracts over the committed ones
views: lefs
	for cell in $(CELLS); do cp build/lef/cells/$$cell.lef cells/$$cell/$$cell.lef; done
	cp build/lef/aplv_site.lef cells/aplv_site.lef

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: venv
	$(STAGE) tests $(PYTHON) -m pytest -q tests

signoff: all
	$(STAGE) signoff signoff run signoff/apsel.toml

check: all
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
