# ==============================================================================
# layout.mk
# Magic build of the drawn core and its sign-off
# ==============================================================================

SIGNOFF    ?= signoff
JOBS       ?= 2
MAGIC      ?= magic
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
BLOCKS     := comparator clock_buffer decision_latch sampling_switch reference_driver cdac core
LAYOUT_GDS := $(foreach block,$(BLOCKS),$(LAYOUT_DIR)/$(block).gds)
CORE_PNG   := doc/core_layout.png

.PHONY: gds layout render

# ------------------------------------------------------------------------------
# GDS from the scripts alone
# ------------------------------------------------------------------------------

# Always rebuilt, so a patched script can't leave an old GDS in place. Magic
# runs from the project's root with relative paths and no terminal input.
gds:
	@test -f $(MAGIC_RC) || { echo "gds: no Magic startup file at $(MAGIC_RC)" >&2; exit 1; }
	rm -f $(LAYOUT_GDS) $(LAYOUT_DIR)/magic.log
	mkdir -p $(LAYOUT_DIR)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/blocks.tcl \
		< /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 \
		|| { tail -20 $(LAYOUT_DIR)/magic.log >&2; exit 1; }
	@for gds in $(LAYOUT_GDS); do \
		test -s $$gds || { echo "gds: $$gds was not written" >&2; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Sign-off of the drawn core
# ------------------------------------------------------------------------------

layout: gds
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)
	$(SIGNOFF) run signoff/reference_driver.toml -j $(JOBS)
	$(CAPM_CHECK)
	$(SIGNOFF) run signoff/cdac.toml -j $(JOBS)

# The project's own check of the kit's capm rules that signoff's DRC deck does
# not run (capm.10 among them), from the kit's full KLayout deck on one thread
CAPM_CHECK := $(PYTHON) layout/capm_check.py $(LAYOUT_DIR)/cdac.gds --out $(LAYOUT_DIR)/capm

# ------------------------------------------------------------------------------
# Picture for the documents
# ------------------------------------------------------------------------------

# Needs the klayout module, which the EDA tools' Python carries
render: gds
	@test -n "$(PYTHON_EXE)" || { echo "render: PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) layout/render.py $(LAYOUT_DIR)/core.gds $(CORE_PNG) --width 700
