# ==============================================================================
# Makefile
# Build, simulation and sign-off targets of fulsar
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/fulsar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS    ?= $(shell nproc)
VIN     ?= 0.35
CORNER  ?= tt_1v80_27

.PHONY: all cdac typ convert comparator test pytest signoff layout model datasheet clean

all: cdac logic

include logic/logic.mk

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

# Typed out on every build, so the committed netlist can't drift from its script
cdac:
	$(PYTHON) circuit/cdac.py > circuit/cdac.spice

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

typ: all
	$(SIGNOFF) sim $(CONFIG) converter --corner tt_1v80_27 --out build/typ -j $(JOBS)
	@grep -h "^code_[0-9] = " build/typ/spec/converter/*/post.log

convert: all
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER) --at vin=$(VIN) --out build/convert -j $(JOBS)
	@grep -h "^decision_ns_[1-8] = \|^code = " build/convert/spec/convert/*/run.log

comparator: all
	$(SIGNOFF) sim $(CONFIG) comparator_delay comparator_noise comparator_offset --out build/comparator -j $(JOBS)

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

# ------------------------------------------------------------------------------
# Not built yet
# ------------------------------------------------------------------------------

layout model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
