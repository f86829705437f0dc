# Layout of the core: layout/core.tcl, run by Magic in batch, draws spice/core.spice (ota + cmfb
# + cds) from the netlists' sizes and layout/place.tcl's placement and writes
# build/layout/core.gds, which signoff/core.toml judges (DRC, LVS, extraction, core_gain).
#
# Included by the top Makefile, which sets ROOT (the project's root) and BUILD ($(ROOT)/build).
# Alone: make -f mk/layout.mk ROOT=$PWD BUILD=$PWD/build layout
#
#   layout        the placement procedures' tcltest cases (layout/place.test), then the GDS;
#                 fails when either fails, and leaves no GDS behind a failed run
#   layout-png    doc/core_layout.png from the GDS (KLayout, layout/png.py); committed, so it is
#                 not part of check
#
# Magic exits 0 on a Tcl error of its own, so core.tcl catches every error and exits 1, and the
# rule checks for the GDS as well.

LAYOUT_MK  := $(lastword $(MAKEFILE_LIST))
ROOT       ?= $(abspath $(dir $(LAYOUT_MK))..)
BUILD      ?= $(ROOT)/build
PDK_ROOT   ?= /opt/pdk
MAGIC      ?= magic
KLAYOUT    ?= klayout
LAYOUT_DIR := $(BUILD)/layout
LAYOUT_RC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout:
	mkdir -p $(BUILD)/tcl/tmp
	tclsh $(ROOT)/layout/place.test -tmpdir $(BUILD)/tcl/tmp
	rm -f $(LAYOUT_DIR)/core.gds
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && LAYOUT_OUT=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) \
	  $(ROOT)/layout/core.tcl < /dev/null > core.log 2>&1 \
	  || { cat core.log; echo "layout.mk: Magic failed" >&2; exit 1; }
	@grep '^core:' $(LAYOUT_DIR)/core.log
	@test -s $(LAYOUT_DIR)/core.gds || { cat $(LAYOUT_DIR)/core.log; echo "layout.mk: no GDS written" >&2; exit 1; }

layout-png: layout
	$(KLAYOUT) -zz -r $(ROOT)/layout/png.py -rd gds=$(LAYOUT_DIR)/core.gds \
	  -rd png=$(ROOT)/doc/core_layout.png -rd width=700
