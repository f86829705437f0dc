# Rocap: build, benches and checks. Every target runs from the project's root.
#
#   make typ            the main bench at the typical corner (whole IP, power-up, calibration,
#                       +-100 fF), printing its figures
#   make cal MIS=230f   the calibration bench at the typical corner for C1 - C2 = MIS (or -170f)
#   make mc             the offset bench at the slow corner over 30 mismatch samples; the
#                       result, failures included, is recorded in runs/mc.txt
#   make test           the Tcl measurement procedures' tcltest cases and the logic's Icarus
#                       benches
#   make layout         the drawn core, build/layout/core.gds (mk/layout.mk)
#   make crossings      every block bench at the crossing corners, recorded in runs/crossings.txt
#                       (mk/crossings.mk)
#   make check          what CI runs: build, test, and `signoff run` on every configuration
#
# `signoff` (the project's sign-off command) must be on PATH; only its last line SIGNOFF PASS
# means signed off.

ROOT  := $(abspath .)
BUILD := $(ROOT)/build
MIS   ?= 230f
SIGNOFF ?= signoff

include mk/logic.mk
include mk/crossings.mk
include mk/layout.mk

.PHONY: all typ cal mc test check

all: logic-so

typ: logic-so layout
	$(SIGNOFF) sim signoff/rocap.toml main --corner typ

cal: logic-so layout
	$(SIGNOFF) sim signoff/rocap.toml cal --corner typ --at mis=$(MIS)

mc: layout
	mkdir -p runs
	{ echo "# make mc: offset bench, slow corner, 30 fixed-seed mismatch samples, $$(date -u +%F)"; \
	  $(SIGNOFF) sim signoff/rocap.toml offset --corner slow --samples 30 2>&1; \
	  echo "exit status $$?"; } | tee runs/mc.txt

test: logic-test
	tclsh tests/all.tcl

check: logic-so test layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
