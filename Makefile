# ----------------------------------------------------------------------------
# Makefile   TREFA channel: main job, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/trefa.toml
SIGNOFF := signoff

.PHONY: all tone records caps layout test unit signoff pending clean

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

# ============================================================================
# Generated netlists
# ============================================================================
caps: spice/trefa_caps.spice

spice/trefa_caps.spice: spice/make_caps.py
	$(PYTHON) spice/make_caps.py $@

# ============================================================================
# Drawn core
# ============================================================================
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/trefa_ota.gds build/gds/trefa_cmfb.gds

build/gds/trefa_ota.gds build/gds/trefa_cmfb.gds &: layout/trefa_core.py
	klayout -zz -r layout/trefa_core.py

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
