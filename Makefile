# furlrx build and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CORNER ?= tt
CONFIG := signoff/furlrx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := chain chain_p1db chain_supply lna_sp lna_noise lna_supply lna_kick cascade_noise startup
DRAWN := mixer lo_buffer
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout

CROSSINGS := ss_cold_high ff_hot_low ss_bcs_cold ff_wcs_hot
CROSSING_BENCHES := lna_sp chain startup
JOBS ?= 4

# commit and date of a run, for the datasheet's figures, marked where the simulated sources differ
SIM_SOURCES := cells benches measure model signoff sweeps layout
RUN_STAMP = echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- $(SIM_SOURCES) || echo ' with local changes'), $$(date +%F)"

.PHONY: check test draw wide_space extract layout pictures signoff sim crossings settle model budget record datasheet

check: test wide_space extract signoff

test:
	$(PYTHON) -m pytest -q tests

# draw the mixer and LO buffer core
draw: $(foreach cell,$(DRAWN),$(LAYOUT)/$(cell).gds)

$(LAYOUT)/npn13G2.gds: layout/kit_npn.py
	@mkdir -p $(LAYOUT)
	$(KLAYOUT_PYTHON) layout/kit_npn.py $@

$(LAYOUT)/%.gds: layout/%.tcl $(LAYOUT)/npn13G2.gds
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null

# the kit's wide-line space rules on each drawn cell, which signoff's DRC does not report where both
# lines are wide (layout/wide_space.py)
wide_space: draw
	@status=0; \
	for cell in $(DRAWN); do \
		$(PYTHON) layout/wide_space.py $(LAYOUT)/$$cell.gds $$cell || status=1; \
	done; \
	exit $$status

# extract the drawn cells, merge each MOS's fingers back into one device and put in the routes
# Magic writes every finger as a device of its own, which made the chain ten times slower. The
# extraction holds capacitance only, so each signal route's series R is read back from the drawing
# and put in at the route's device end.
extract: draw
	@for cell in $(DRAWN); do \
		signoff extract signoff/furlrx_$$cell.toml $$cell || exit 1; \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
		$(PYTHON) layout/routes.py $(LAYOUT)/$$cell.gds $$cell --json $(LAYOUT)/$$cell.routes.json || exit 1; \
		$(PYTHON) layout/insert_routes.py build/extracted/$${cell}_merged.spice $(LAYOUT)/$$cell.routes.json \
			build/extracted/$${cell}_routed.spice || exit 1; \
	done

# the route estimates between the blocks, from the floorplan table in layout/offcore.py
cells/routes.sp: layout/offcore.py layout/routes.py
	$(PYTHON) layout/offcore.py --out $@

# pictures of the drawn cells for the documents
pictures: $(foreach cell,$(DRAWN),doc/layout_$(cell).png)

doc/layout_%.png: $(LAYOUT)/%.gds layout/snapshot.py
	$(KLAYOUT_PYTHON) layout/snapshot.py $*

# DRC, LVS and extraction of each drawn cell
layout: wide_space
	$(PYTHON) layout/centroid.py $(LAYOUT)/mixer.gds
	@for cell in $(DRAWN); do \
		echo "== signoff run signoff/furlrx_$$cell.toml"; \
		signoff run signoff/furlrx_$$cell.toml || exit 1; \
	done

# run the drawn cells' configurations on one core each beside the chain's, and print their logs
# after it
# signoff gives each of the chain's two planted faults half of its jobs, and ten let the model
# fault run its five corners at once instead of in two rounds, which saves about 3 minutes on
# the 8-core CI machine, so the rows run two jobs over the cores.
SIGNOFF_JOBS ?= 10
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: extract
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run $$config -j 1 > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run $(CONFIG)"; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
		echo "== signoff run $$config"; \
		cat build/$$(basename $$config .toml).log; \
	done; \
	exit $$status

sim: extract
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# each block's shortest bench where the ranges cross, outside the sign-off
# The table is written even when a run failed, and the target then fails.
crossings: extract
	@mkdir -p build
	@status=0; \
	signoff sim sweeps/furlrx_crossings.toml $(CROSSING_BENCHES) --corner $(shell echo $(CROSSINGS) | tr ' ' ',') \
		--samples 0 -j $(JOBS) --out build/crossings | tee build/crossings.log || status=1; \
	$(PYTHON) tools/crossings_table.py build/crossings.log $(CROSSINGS) | tee build/crossings_table.rst || status=1; \
	exit $$status

# one long chain record per corner, against the chain window
settle: extract
	@mkdir -p build
	signoff sim $(CONFIG) chain_settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j $(JOBS) \
		--out build/settle | tee build/settle.log

# complex-baseband model against the transistor chain at one corner
model: extract
	@mkdir -p build
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model
	@cp build/model/spec/model/$(CORNER)/blocks.json build/blocks.json
	@$(RUN_STAMP) > build/blocks.run
	$(PYTHON) -m model.show build/blocks.json

# Friis and IIP3 cascade from the model bench's block figures
budget:
	tclsh tools/budget.tcl build/blocks.json $(wildcard cells/*.sp model/*.py model/decks/*.sp build/extracted/*_routed.spice)

# copy the last sign-off run's figures of every configuration into doc/record
record:
	$(PYTHON) -m tools.record $(CONFIGS)

# datasheet from doc/record, the model at tt and short benches at tt
# Each bench's stamp is written after its run, so a second make datasheet reruns nothing. The
# benches follow the drawn GDS rather than the extraction, which make extract rewrites on every call.
SHEET := build/datasheet
SHEET_CONFIG := sweeps/furlrx_datasheet.toml
DRAWN_GDS := $(foreach cell,$(DRAWN),$(LAYOUT)/$(cell).gds)
EXTRACTED := $(foreach cell,$(DRAWN),build/extracted/$(cell)_routed.spice)
SHEET_INPUTS := $(wildcard cells/*.sp) $(DRAWN_GDS) $(CONFIGS) $(SHEET_CONFIG)

datasheet: doc/datasheet.html

doc/datasheet.html: tools/datasheet.py tools/results_table.py $(wildcard doc/record/* model/*.py cells/*.sp) \
		build/blocks.run $(SHEET)/lna_sp.run $(SHEET)/chain_band.run $(SHEET)/power_blocks.run \
		$(SHEET)/chain_two_tone.run
	$(PYTHON) -m tools.datasheet $(CONFIG) $(filter-out $(CONFIG),$(CONFIGS))

$(EXTRACTED) &: $(DRAWN_GDS)
	$(MAKE) extract

build/blocks.run:
	$(MAKE) model CORNER=tt

$(SHEET)/lna_sp.run: benches/lna_sp.sp measure/sparam.py $(SHEET_INPUTS) | $(EXTRACTED)
	@mkdir -p $(SHEET)
	rm -rf $(SHEET)/lna_sp $@
	signoff sim $(CONFIG) lna_sp --corner tt --samples 0 --out $(SHEET)/lna_sp
	@$(RUN_STAMP) > $@

$(SHEET)/chain_band.run: benches/chain_band.sp tools/chain_band.py measure/chain.py measure/rawfile.py \
		$(SHEET_INPUTS) | $(EXTRACTED)
	@mkdir -p $(SHEET)
	rm -rf $(SHEET)/chain_band $@
	signoff sim $(SHEET_CONFIG) chain_band --corner tt --samples 0 --out $(SHEET)/chain_band
	@$(RUN_STAMP) > $@

$(SHEET)/power_blocks.run: benches/power_blocks.sp $(SHEET_INPUTS) | $(EXTRACTED)
	@mkdir -p $(SHEET)
	rm -rf $(SHEET)/power_blocks $@
	signoff sim $(SHEET_CONFIG) power_blocks --corner tt --samples 0 --out $(SHEET)/power_blocks
	@$(RUN_STAMP) > $@

$(SHEET)/chain_two_tone.run: benches/chain_two_tone.sp benches/chain_fixture.sp measure/chain.py $(SHEET_INPUTS) | $(EXTRACTED)
	@mkdir -p $(SHEET)
	rm -rf $(SHEET)/chain_two_tone $@
	signoff sim $(CONFIG) chain_two_tone --corner tt --samples 0 --out $(SHEET)/chain_two_tone
	@$(RUN_STAMP) > $@
