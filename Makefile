# ----------------------------------------------------------------------------
# Makefile    Apsel library build, tests and sign-off
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
STAGE   := scripts/stage
CELLS   := aplv_inv_s1 aplv_tap aplv_fill_1 aplv_celem aplv_dffpg
TAP     := aplv_tap
FILL    := aplv_fill_1
CORNERS := tt ss

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/cells/%.lef) build/lef/aplv_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS      := $(CORNERS:%=build/lib/apsel_%.lib)
VERILOG   := $(CELLS:%=build/verilog/%.v)
DRAWING   := apsel/cell.py apsel/chain.py apsel/layers.py apsel/pcells.py apsel/sizes.py apsel/template.py

# Demonstration block through OpenROAD-flow-scripts
FLOW_HOME ?= /opt/orfs/flow
PLATFORM  := build/platform
BLOCK     := build/block
RESULTS   := $(BLOCK)/work/results/apsel/apsel_demo/base
FINAL     := odb gds def v sdc spef

# The tree's own package comes first, also in a copy made for a fault
export PYTHONPATH := $(CURDIR)
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all venv layouts lefs extracted libs verilog views platform block timing rows studies test signoff check clean

all: venv layouts lefs extracted libs verilog block timing rows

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

build/gds/%.gds: cells/$$*/$$*.py $(DRAWING) $(VENV)/.done
	$(PYTHON) $< -o $@

lefs: $(LEF)

build/lef/cells/%.lef: build/gds/%.gds cells/$$*/$$*.cdl apsel/lef.py
	$(PYTHON) -m apsel.lef --cell $* --gds $< --cdl cells/$*/$*.cdl --role $(if $(filter $*,$(TAP)),tap,$(if $(filter $*,$(FILL)),fill,core)) -o $@

build/lef/aplv_site.lef: apsel/template.py apsel/lef.py $(VENV)/.done
	$(PYTHON) -m apsel.lef --site -o $@

# ----------------------------------------------------------------------------
# Extraction, Liberty and Verilog
# ----------------------------------------------------------------------------

extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl cells/$$*/$$*.lef
	signoff extract signoff/apsel.toml $*

libs: $(LIBS)

$(LIBS) &: $(EXTRACTED) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) apsel/characterise/*.py apsel/library.py signoff/apsel.limits.toml
	$(PYTHON) -m apsel.characterise --corners $(CORNERS) --cells $(CELLS) -o build/lib

# Delays come from the committed typical Liberty, so the models rebuild
# exactly, and a changed Liberty reaches them through 'make views'
verilog: $(VERILOG)

$(VERILOG) &: lib/apsel_tt.lib apsel/verilog.py apsel/library.py apsel/characterise/*.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	$(PYTHON) -m apsel.verilog --liberty lib/apsel_tt.lib --cells $(CELLS) -o build/verilog

# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

# Copies the rebuilt abstracts, Liberty and models over the committed ones
views: lefs libs
	for cell in $(CELLS); do cp build/lef/cells/$$cell.lef cells/$$cell/$$cell.lef; done
	cp build/lef/aplv_site.lef cells/aplv_site.lef
	for corner in $(CORNERS); do cp build/lib/apsel_$$corner.lib lib/apsel_$$corner.lib; done
	$(MAKE) --no-print-directory verilog
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# ----------------------------------------------------------------------------
# Demonstration block
# ----------------------------------------------------------------------------

platform: $(PLATFORM)/config.mk

$(PLATFORM)/config.mk: flow/platform.py apsel/template.py apsel/lef.py cells/aplv_site.lef lib/apsel_tt.lib lib/apsel_ss.lib \
		$(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) $(GDS)
	$(PYTHON) flow/platform.py --site cells/aplv_site.lef --lef $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) \
		--lib tt=lib/apsel_tt.lib ss=lib/apsel_ss.lib --gds $(GDS) --tap $(TAP) --fill $(FILL) -o $(PLATFORM)

# The flow runs in a fresh folder each time and its final views are copied
# up, where signoff's routed check reads them
block: $(BLOCK)/6_final.odb

$(BLOCK)/6_final.odb: $(PLATFORM)/config.mk flow/config.mk flow/apsel_demo.v flow/apsel_demo.sdc flow/no_buffer.tcl
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)/work
	cd $(BLOCK)/work && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk APSEL_ROOT=$(CURDIR) finish > ../flow.log 2>&1 \
		|| { tail -40 ../flow.log; exit 1; }
	for view in $(FINAL); do cp $(RESULTS)/6_final.$$view $(BLOCK)/; done

timing: $(BLOCK)/timing.rpt

$(BLOCK)/timing.rpt: $(BLOCK)/6_final.odb flow/timing.tcl lib/apsel_tt.lib lib/apsel_ss.lib
	APSEL_ROOT=$(CURDIR) openroad -exit -no_init flow/timing.tcl > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@
	grep '^apsel:' $@

# Row ends, tap gaps and latch-up tie distances of the placed block. The block
# keeps logic cells beside the end cells, so that the row-end rule is judged
# by the routed check, and the reading fails where it no longer does.
rows: $(BLOCK)/rows.rpt

$(BLOCK)/rows.rpt: $(BLOCK)/6_final.odb apsel/rows.py apsel/ties.py
	$(PYTHON) -m apsel.rows --def $(BLOCK)/6_final.def --lef $(PLATFORM)/apsel.lef --logic-ends > $@.part \
		|| { cat $@.part; exit 1; }
	$(PYTHON) -m apsel.ties --gds $(BLOCK)/6_final.gds >> $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	grep -E '^rows\.|^ties\.lu_[ab]_um' $@

# ----------------------------------------------------------------------------
# Studies, outside CI
# ----------------------------------------------------------------------------

# Full sweeps and the pass-transistor sizing, reports in build/studies. The
# sizing runs one ngspice process at a time, and from a 0.13 um pair it took
# half an hour.
STUDIES := build/studies
WORKERS ?= 2

# The kit's flip-flop, extracted from the kit's own GDS for the tables
# beside it; it is read in place and never copied into the tree
KIT_FLOP := build/extracted/sg13g2_dfrbp_1.spice

$(KIT_FLOP):
	signoff extract signoff/apsel.toml sg13g2_dfrbp_1

studies: .SHELLFLAGS := -o pipefail -c
studies: $(EXTRACTED) $(KIT_FLOP)
	mkdir -p $(STUDIES)
	$(PYTHON) -m apsel.studies.crosssection | tee $(STUDIES)/crosssection.txt
	$(PYTHON) -m apsel.studies.setwidth --corner $(CORNERS) --sweep --workers $(WORKERS) \
		--work $(STUDIES)/setwidth | tee $(STUDIES)/setwidth.txt
	$(PYTHON) -m apsel.studies.setwidth --corner $(CORNERS) --work $(STUDIES)/target | tee $(STUDIES)/target.txt
	for corner in $(CORNERS); do $(PYTHON) -m apsel.studies.rejection --netlist build/extracted/aplv_dffpg.spice \
		--corner $$corner --search --work $(STUDIES)/rejection || exit 1; done | tee $(STUDIES)/rejection.txt
	$(PYTHON) -m apsel.studies.sizing --device both --work $(STUDIES)/sizing | tee $(STUDIES)/sizing.txt
	$(PYTHON) -m apsel.studies.qcrit --study --corner $(CORNERS) --workers $(WORKERS) \
		--work $(STUDIES)/qcrit | tee $(STUDIES)/qcrit.txt
	$(PYTHON) -m apsel.studies.qcrit --study --cells aplv_dffpg --nodes m1 c1 --lengths 0.13,0.13 0.74,0.13 0.13,0.195 0.74,0.195 \
		--corner $(CORNERS) --workers $(WORKERS) --work $(STUDIES)/qcrit_lengths | tee $(STUDIES)/qcrit_lengths.txt
	$(PYTHON) -m apsel.studies.spacing | tee $(STUDIES)/spacing.txt
	$(PYTHON) -m apsel.studies.crossing --study --workers $(WORKERS) --work $(STUDIES)/crossing | tee $(STUDIES)/crossing.txt
	$(PYTHON) -m apsel.studies.energy --study --workers $(WORKERS) --work $(STUDIES)/energy | tee $(STUDIES)/energy.txt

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
