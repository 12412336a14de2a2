# ==============================================================================
# Makefile -- titratedstrobe build, lane runs and tests
# ==============================================================================

CORNER ?= tt
SIGNOFF ?= signoff

.PHONY: all model rtl logic lane ring sampler channel check test clean blocks crossed drift margin

all: model

model:
	$(MAKE) -C model

# ------------------------------------------------------------------------------
# Logic: lint, synthesis, reset test and unit tests, then the logic bench
# ------------------------------------------------------------------------------
rtl:
	bash rtl/check.sh

logic: model
	bash bench/logic.sh

# ------------------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------------------
lane: model
	$(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER)

ring sampler channel:
	$(SIGNOFF) sim signoff/lane.toml $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: model
	bash tests/run.sh

test: check
	$(SIGNOFF) run signoff/lane.toml

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Block testbenches, for design work and the datasheet
# ------------------------------------------------------------------------------
BLOCKS ?= tx clocks rx

blocks:
	for b in $(BLOCKS); do bash bench/blocks/run.sh $(CORNER) bench/blocks/$$b.sp || exit 1; done

# ------------------------------------------------------------------------------
# Crossed corners, outside sign-off
# ------------------------------------------------------------------------------
crossed:
	bash bench/crossed.sh build/crossed

# ------------------------------------------------------------------------------
# Longer runs, recorded in the datasheet and not run in CI
# ------------------------------------------------------------------------------
drift: model
	bash bench/drift.sh build/drift

margin: model
	mkdir -p build/margin
	LANE_DATA_SHIFT_UI=-0.2 $(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER) | tee build/margin/early_$(CORNER).txt
	LANE_DATA_SHIFT_UI=0.2 $(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER) | tee build/margin/late_$(CORNER).txt
