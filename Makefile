# ==============================================================================
# Makefile -- titratedstrobe build, lane runs and tests
# ==============================================================================

CORNER   ?= tt
SIGNOFF  ?= signoff
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: FORCE all model layout flow rtl logic lane ring sampler channel check test clean blocks crossed drift margin

all: model layout

model:
	$(MAKE) -C model

# ------------------------------------------------------------------------------
# Drawn blocks, written by Magic from the kit's device generators
# ------------------------------------------------------------------------------
LAYOUT_CELLS ?= ilo_ring sampler tap_mux
MAGIC_RC      = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# Always redrawn, because a planted fault patches a copy of the script.
build/gds/%.gds: layout/%.tcl FORCE
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl > build/gds/$*.log 2>&1 < /dev/null
	test -s $@ || { tail -n 20 build/gds/$*.log; exit 1; }

FORCE:

# ------------------------------------------------------------------------------
# Logic: lint, synthesis, reset test and unit tests, then the logic bench
# ------------------------------------------------------------------------------
rtl:
	bash rtl/check.sh

logic: model
	bash bench/logic.sh

# ------------------------------------------------------------------------------
# Logic flow: stock ORFS on sky130hd, slack at both corners, route violations
# ------------------------------------------------------------------------------
flow:
	python3 bench/flow.py

# ------------------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------------------
lane: model layout
	$(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER)

ring sampler channel: layout
	$(SIGNOFF) sim signoff/lane.toml $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: model
	bash tests/run.sh

# Every configuration runs even when one before it fails.
test: check layout
	status=0; \
	for config in ring sampler tap_mux lane; do \
	  $(SIGNOFF) run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Block testbenches, for design work and the datasheet
# ------------------------------------------------------------------------------
BLOCKS ?= tx clocks rx slip

blocks:
	for b in $(BLOCKS); do bash bench/blocks/run.sh $(CORNER) bench/blocks/$$b.sp || exit 1; done

# ------------------------------------------------------------------------------
# Crossed corners, outside sign-off
# ------------------------------------------------------------------------------
crossed: layout
	bash bench/crossed.sh build/crossed

# ------------------------------------------------------------------------------
# Longer runs, recorded in the datasheet and not run in CI
# ------------------------------------------------------------------------------
drift: model layout
	bash bench/drift.sh build/drift

margin: model layout
	mkdir -p build/margin
	LANE_DATA_SHIFT_UI=-0.2 $(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER) | tee build/margin/early_$(CORNER).txt
	LANE_DATA_SHIFT_UI=0.2 $(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER) | tee build/margin/late_$(CORNER).txt
