# ==============================================================================
# Makefile -- titratedstrobe build, lane runs and tests
# ==============================================================================

CORNER ?= tt
SIGNOFF ?= signoff

.PHONY: all model lane ring sampler channel check test clean

all: model

model:
	$(MAKE) -C model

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
