# mk/crossings.mk -- every block bench at the crossing corners, recorded in runs/crossings.txt.
#
#   make crossings     runs tb/blocks/*.sp, tb/cmpoff.sp and tb/switches.sp through
#                      scripts/ngrun.tcl at slowcold_pbcs, fasthot, fasthot_pwcs and slow,
#                      at most 3 runs at once (one ngspice thread each), the OTA and phase
#                      generator benches last, and writes runs/crossings.txt: for each block and
#                      corner the figures it printed, its exit status and any ngspice stop, with
#                      the block's budget from doc/budgets.md (the architecture's Blocks
#                      table, copied into the project). It fails before any run when a
#                      block of its benches has no budget there.
#
# The corners (scripts/ngrun.tcl): slowcold_pbcs ss -40 C 1.08 V res/cap bcs; fasthot ff 85 C
# 1.08 V res/cap bcs; fasthot_pwcs ff 85 C 1.08 V res/cap wcs; slow ss -40 C 1.08 V res/cap wcs.
# Each run has its folder build/crossings/DECK@CORNER/ (deck, log); nothing is cached: every
# `make crossings` runs everything again. The figures are the bench's `print` lines
# (`name = number`); mismatch is off in ngrun, so tb/cmpoff.sp gives the systematic offset only.

CROSS_CORNERS := slowcold_pbcs fasthot fasthot_pwcs slow
CROSS_DIR     := $(BUILD)/crossings
# Each block's budget: a table row `| `block` | budget |` of doc/budgets.md.
CROSS_BUDGETS := $(ROOT)/doc/budgets.md
CROSS_BUDGET   = awk -F'|' -v b="\`$$block\`" 'index($$2, b) {gsub(/^ +| +$$/, "", $$3); print $$3; exit}' $(CROSS_BUDGETS)
# Benches of blocks being redesigned run after all the others; the record gives, for every run,
# the git blobs of its deck and its block's file at the start of the run (the version that ran).
CROSS_LAST    := $(sort $(filter tb/blocks/ota%.sp tb/blocks/phases_tb.sp,$(wildcard tb/blocks/*.sp)))
CROSS_FIRST   := $(sort $(filter-out $(CROSS_LAST),$(wildcard tb/blocks/*.sp))) tb/cmpoff.sp tb/switches.sp
CROSS_DECKS   := $(CROSS_FIRST) $(CROSS_LAST)
cross_runs     = $(foreach d,$(1),$(foreach c,$(CROSS_CORNERS),$(CROSS_DIR)/$(basename $(notdir $(d)))@$(c).rc))
CROSS_FIRST_RUNS := $(call cross_runs,$(CROSS_FIRST))
CROSS_LAST_RUNS  := $(call cross_runs,$(CROSS_LAST))

# The block of each bench, as named in the Blocks table (the switch bench has the R4 paragraph).
cross_block = $(patsubst ota_swing,ota,$(patsubst %_tb,%,$(patsubst cmpoff,cmp,$(1))))

.PHONY: crossings crossings-runs crossings-budgets

crossings: logic-so crossings-budgets
	rm -rf $(CROSS_DIR)
	mkdir -p $(CROSS_DIR) runs
	date -u '+%F %T' > $(CROSS_DIR)/started
	-$(MAKE) --no-print-directory -j3 crossings-runs
	@$(MAKE) --no-print-directory $(CROSS_DIR)/crossings.txt
	cp $(CROSS_DIR)/crossings.txt runs/crossings.txt
	@cat runs/crossings.txt

crossings-runs: $(CROSS_FIRST_RUNS) $(CROSS_LAST_RUNS)

# Every block of the benches has its budget line.
crossings-budgets:
	@test -f $(CROSS_BUDGETS) || { echo "crossings.mk: no budgets file $(CROSS_BUDGETS)" >&2; exit 1; }
	@missing=; for deck in $(CROSS_DECKS); do \
	  block=$$(basename $$deck .sp | sed -e 's/^cmpoff$$/cmp/' -e 's/_tb$$//' -e 's/^ota_swing$$/ota/'); \
	  [ -n "$$($(CROSS_BUDGET))" ] || missing="$$missing $$block"; \
	done; \
	if [ -n "$$missing" ]; then echo "crossings.mk: no budget in doc/budgets.md for:$$missing" >&2; exit 1; fi

$(CROSS_LAST_RUNS): | $(CROSS_FIRST_RUNS)

# One run: DECK@CORNER.rc holds the exit status, the wall time and the blobs of the files run.
$(CROSS_DIR)/%.rc:
	@name=$(word 1,$(subst @, ,$*)); corner=$(word 2,$(subst @, ,$*)); \
	deck=$$(ls tb/blocks/$$name.sp tb/$$name.sp 2>/dev/null | head -1); \
	block=$(call cross_block,$(word 1,$(subst @, ,$*))); \
	echo "crossings: $$deck at $$corner"; \
	vers=""; for f in $$deck spice/$$block.spice; do \
	  [ -f $$f ] || continue; \
	  blob=$$(git hash-object $$f); \
	  if git diff --quiet HEAD -- $$f 2>/dev/null; then state="as committed at $$(git log -1 --format=%h -- $$f)"; \
	  else state="modified in the working tree, $$(date -u -r $$f '+%F %T')"; fi; \
	  vers="$$vers$$f blob $$blob ($$state); "; \
	done; \
	start=$$(date +%s); \
	tclsh scripts/ngrun.tcl -dir $(CROSS_DIR)/$* $$corner $$deck > $(CROSS_DIR)/$*.log 2>&1; status=$$?; \
	echo "$$status $$(( $$(date +%s) - start )) $$deck $$vers" > $@

# The record: for each block and corner, status, stops and figures; the block's budget.
$(CROSS_DIR)/crossings.txt:
	@{ echo "# make crossings: every block bench at the crossing corners, $$(date -u +%F)"; \
	  echo "# command: make crossings (for each run: tclsh scripts/ngrun.tcl -dir build/crossings/DECK@CORNER CORNER DECK;"; \
	  echo "# at most 3 at once, one ngspice thread each; started $$(cat $(CROSS_DIR)/started) UTC)"; \
	  echo "# corners: slowcold_pbcs ss -40 C 1.08 V res/cap bcs; fasthot ff 85 C 1.08 V res/cap bcs;"; \
	  echo "#          fasthot_pwcs ff 85 C 1.08 V res/cap wcs; slow ss -40 C 1.08 V res/cap wcs"; \
	  echo "# figures are from the schematic (the blocks' spice/*.spice), nominal devices (no mismatch);"; \
	  echo "# each is a 'name = number' line of the bench's log (meas and print), the last value of a name"; \
	  echo "# printed more than once (a bench's loop). A failed run is written FAILED with its stops."; \
	  for deck in $(CROSS_DECKS); do \
	    name=$$(basename $$deck .sp); block=$$(echo $$name | sed -e 's/^cmpoff$$/cmp/' -e 's/_tb$$//' -e 's/^ota_swing$$/ota/'); \
	    echo; echo "## $$deck (block $$block)"; \
	    budget=$$($(CROSS_BUDGET)); \
	    echo "budget (doc/budgets.md): $${budget:-NOT FOUND in doc/budgets.md}"; \
	    for corner in $(CROSS_CORNERS); do \
	      rc=$(CROSS_DIR)/$$name@$$corner.rc; log=$(CROSS_DIR)/$$name@$$corner.log; \
	      if [ ! -f $$rc ]; then echo "- $$corner: NOT RUN (no record of the run)"; continue; fi; \
	      read status secs rest < $$rc; \
	      if [ "$$status" = 0 ]; then verdict="ran ($$secs s)"; else verdict="FAILED, exit $$status ($$secs s)"; fi; \
	      echo "- $$corner: $$verdict"; \
	      echo "  version: $$(cut -d' ' -f4- $$rc)"; \
	      grep -E '^[[:space:]]*(Error|ERROR|Fatal)|[Tt]imestep too small|simulation\(s\) aborted|ngrun: ' $$log | sort -u | head -5 | sed 's/^[[:space:]]*/  stop: /'; \
	      figs=$$(awk '/^[ \t]*[A-Za-z_][A-Za-z0-9_]*[ \t]*=[ \t]*[-+0-9.eE]+([ \t]|$$)/ { \
	          line = $$0; sub(/^[ \t]*/, "", line); split(line, a, /[ \t]*=[ \t]*/); split(a[2], b, /[ \t]/); \
	          if (!(a[1] in val)) order[++k] = a[1]; val[a[1]] = b[1]; cnt[a[1]]++ } \
	        END { for (i = 1; i <= k; i++) { n = order[i]; \
	          printf "%s%s = %s%s", (i > 1 ? "; " : ""), n, val[n], (cnt[n] > 1 ? " (last of " cnt[n] ")" : "") } }' $$log); \
	      echo "  figures: $${figs:-none printed}"; \
	    done; \
	  done; \
	  echo; echo "# finished $$(date -u '+%F %T') UTC"; \
	} > $@
