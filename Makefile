# ----------------------------------------------------------------------------
# Makefile   TREFA channel: main job, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON    ?= python3
CONFIG    := signoff/trefa.toml
CROSSINGS := crossings/trefa_crossings.toml
SIGNOFF   := signoff

.PHONY: all tone records crossings caps test unit signoff pending clean

all: tone

# ============================================================================
# Main job
# ============================================================================
tone:
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --samples 0

# Cross-check runs that no row judges, kept for the design review table
records:
	$(SIGNOFF) sim $(CONFIG) cmstep --corner tt
	$(SIGNOFF) sim $(CONFIG) tone_step --corner tt

# Each block's shortest benches at the crossings of the specification's ranges
crossings:
	$(SIGNOFF) sim $(CROSSINGS) ac noise loop startup \
	    --corner ff_low_hot,ss_high_cold,ss_low_hot,ff_high_cold \
	    --samples 0 -j 2 --out build/crossings

# ============================================================================
# Generated netlists
# ============================================================================
caps: spice/trefa_caps.spice

spice/trefa_caps.spice: spice/make_caps.py
	$(PYTHON) spice/make_caps.py $@

# ============================================================================
# Tests and sign-off
# ============================================================================
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: pending
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
