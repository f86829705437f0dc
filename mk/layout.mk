# Layout of the drawn blocks: each layout/CELL.tcl, run by Magic in batch, draws spice/CELL.spice
# from the netlists' sizes and its own placement table (layout/draw.tcl's procedures) and writes
# build/layout/CELL.gds, which signoff/CELL.toml judges (DRC, LVS, extraction and the block's
# own row): the core (ota + cmfb + cds, placement in layout/place.tcl), the feedback block, the
# trim array and the comparator.
#
# Included by the top Makefile, which sets ROOT (the project's root) and BUILD ($(ROOT)/build).
# Alone: make -f mk/layout.mk ROOT=$PWD BUILD=$PWD/build layout
#
#   layout        the placement procedures' tcltest cases (layout/place.test) and each drawn
#                 block's own (layout/CELL.test, where there is one), then the GDS of every
#                 block of LAYOUT_CELLS; fails when any fails, and leaves no GDS behind a
#                 failed run
#   layout-png    doc/CELL_layout.png from each GDS (KLayout, layout/png.py); committed, so it is
#                 not part of check
#
# Magic exits 0 on a Tcl error of its own, so each block's script catches every error and exits
# 1, and the rule checks for the GDS as well.

LAYOUT_MK  := $(lastword $(MAKEFILE_LIST))
ROOT       ?= $(abspath $(dir $(LAYOUT_MK))..)
BUILD      ?= $(ROOT)/build
PDK_ROOT   ?= /opt/pdk
MAGIC      ?= magic
KLAYOUT    ?= klayout
LAYOUT_DIR := $(BUILD)/layout
LAYOUT_RC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The drawn blocks: each has its script layout/CELL.tcl (its placement table, then draw::cell)
# and is written to build/layout/CELL.gds.
LAYOUT_CELLS := core feedback trim cmp

.PHONY: layout layout-png

layout:
	mkdir -p $(BUILD)/tcl/tmp
	tclsh $(ROOT)/layout/place.test -tmpdir $(BUILD)/tcl/tmp
	@for cell in $(LAYOUT_CELLS); do \
	  if [ -f $(ROOT)/layout/$$cell.test ]; then \
	    tclsh $(ROOT)/layout/$$cell.test -tmpdir $(BUILD)/tcl/tmp || exit 1; \
	  fi; \
	done
	mkdir -p $(LAYOUT_DIR)
	@for cell in $(LAYOUT_CELLS); do \
	  rm -f $(LAYOUT_DIR)/$$cell.gds; \
	  echo "magic: layout/$$cell.tcl"; \
	  ( cd $(LAYOUT_DIR) && LAYOUT_OUT=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) \
	    $(ROOT)/layout/$$cell.tcl < /dev/null > $$cell.log 2>&1 ) \
	    || { cat $(LAYOUT_DIR)/$$cell.log; echo "layout.mk: Magic failed on layout/$$cell.tcl" >&2; exit 1; }; \
	  grep "^$$cell:" $(LAYOUT_DIR)/$$cell.log; \
	  test -s $(LAYOUT_DIR)/$$cell.gds || { cat $(LAYOUT_DIR)/$$cell.log; echo "layout.mk: no $$cell.gds written" >&2; exit 1; }; \
	done

# doc/CELL_layout.png for every drawn block, 700 pixels wide.
layout-png: layout
	@for cell in $(LAYOUT_CELLS); do \
	  $(KLAYOUT) -zz -r $(ROOT)/layout/png.py -rd gds=$(LAYOUT_DIR)/$$cell.gds \
	    -rd png=$(ROOT)/doc/$${cell}_layout.png -rd width=700 || exit 1; \
	done
