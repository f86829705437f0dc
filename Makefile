# Rocap: build, benches and checks. Every target runs from the project's root.
#
#   make typ            the main bench at the typical corner (whole IP, power-up, calibration,
#                       +-100 fF), printing its figures
#   make cal MIS=230f   the calibration bench at the typical corner for C1 - C2 = MIS (or -170f,
#                       any value in -310..+310 fF), at 100 kHz; FCLK=250k for the stretch clock
#   make mc             the offset bench at the slow corner over 30 mismatch samples; the
#                       result, failures included, is recorded in runs/mc.txt
#   make mc-cal         the calibration bench at the slow corner, 100 kHz, for C1 - C2 = +230 fF:
#                       the nominal and 30 fixed-seed mismatch samples, at the bench's own reltol
#                       1e-4 alone, CAL_JOBS (4) runs side by side; recorded in runs/mc_cal.txt
#                       (mk/calsweep.mk's recipe)
#   make cal-sweep      the calibration bench at slow and fast, 100 kHz, C1 - C2 over
#                       -310..+310 fF (9 values), at reltol 1e-4 (the bench's own) and 1e-3;
#                       recorded in runs/cal_sweep.txt (mk/calsweep.mk)
#   make sensor-sweep   the gain bench at the sensor envelope's eight corners (tb/sensor.spice),
#                       at typ, slow and fast, 100 and 250 kHz: runs/sensor_sweep.txt
#                       (mk/sensorsweep.mk)
#   make model          the model's bench at every corner, then its 200 Hz sine and its
#                       calibration over -310..+310 fF: runs/model.txt (mk/model.mk)
#   make test           the Tcl measurement procedures' tcltest cases and the logic's Icarus
#                       benches
#   make layout         the drawn blocks (core, feedback, trim and comparator),
#                       build/layout/CELL.gds (mk/layout.mk)
#   make az-250k        the core bench's auto-zero settling at the 250 kHz stretch clock, at
#                       typ, slow and fast: runs/az_settle_250k.txt (mk/az250k.mk)
#   make crossings      every block bench at the crossing corners, recorded in runs/crossings.txt
#                       (mk/crossings.mk)
#   make flow           the calibration logic through the stock OpenROAD flow into build/flow/,
#                       timed at the slow and fast library corners (mk/flow.mk, flow/run.tcl)
#   make datasheet      doc/datasheet.md and doc/plots/ from the sign-off runs (mk/datasheet.mk)
#   make check          what CI runs: build, test, and `signoff run` on every configuration,
#                       side by side
#
# `signoff` (the project's sign-off command) must be on PATH; only its last line SIGNOFF PASS
# means signed off.

ROOT  := $(abspath .)
BUILD := $(ROOT)/build
MIS   ?= 230f
FCLK  ?= 100k
SIGNOFF ?= signoff

include mk/logic.mk
include mk/crossings.mk
include mk/layout.mk
include mk/datasheet.mk
include mk/flow.mk
include mk/model.mk
include mk/calsweep.mk
include mk/ohm.mk
include mk/sensorsweep.mk
include mk/az250k.mk

.PHONY: all typ cal mc mc-cal test check

all: logic-so

# make typ's time estimate, in minutes: the wall time of the main bench at typ in the last
# sign-off run (build/signoff/rocap/spec/main/typ/, its run.log.cmd to its run.log): the CI run
# of c842715, on cores about 2.5 times as slow as those of earlier runs (9 minutes there).
TYP_MINUTES ?= 27

# It says first what it runs and for how long, then builds the logic's model and the layout.
# `signoff sim ... main --corner typ` runs every row of the bench main at typ (main_typ, main and
# main_cf2) in one ngspice run.
typ:
	@echo "make typ: builds the logic's co-simulation model and the core's layout, then runs"
	@echo "  $(SIGNOFF) sim signoff/rocap.toml main --corner typ: tb/main.sp (whole IP: power-up,"
	@echo "  calibration of +230 fF, then +-100 fF at Cf = 4 pF and at Cf = 2 pF) at typ (tt, 1.2 V,"
	@echo "  27 C), one ngspice run on one core: about $(TYP_MINUTES) minutes, with no output until"
	@echo "  it ends."
	@$(MAKE) --no-print-directory logic-so layout
	$(SIGNOFF) sim signoff/rocap.toml main --corner typ

# make cal's time estimate, in minutes: the wall time of the cal bench at typ, 100 kHz, in the
# last sign-off run (build/signoff/rocap/spec/cal/typ_mis_2.3e-13/, its run.log.cmd to its
# run.log; the CI run of c842715, 7 minutes on the earlier runs' cores); at 250 kHz it
# simulates the same number of periods.
CAL_MINUTES ?= 19

# It checks MIS and FCLK first (scripts/calargs.tcl), says what it runs and for how long, then
# builds the logic's model and the layout and runs the one calibration that was asked for.
cal:
	@args=$$(tclsh scripts/calargs.tcl '$(MIS)' '$(FCLK)') || exit 2; \
	mis=$${args%% *}; \
	echo "make cal: builds the logic's co-simulation model and the core's layout, then runs"; \
	echo "  $(SIGNOFF) sim signoff/rocap.toml cal --corner typ$$(printf ' --at %s' $$args): tb/cal.sp"; \
	echo "  (whole IP: power-up, reset, calibration of C1 - C2 = $${mis#mis=}F at Cf = 1 pF,"; \
	echo "  residual at Cf = 4 pF) at typ (tt, 1.2 V, 27 C) with a $(FCLK)Hz clock, one ngspice run on"; \
	echo "  one core: about $(CAL_MINUTES) minutes, with no output until it ends."; \
	$(MAKE) --no-print-directory logic-so layout && \
	$(SIGNOFF) sim signoff/rocap.toml cal --corner typ $$(printf ' --at %s' $$args)

mc: layout
	mkdir -p runs
	{ echo "# make mc: offset bench, slow corner, 30 fixed-seed mismatch samples, $$(date -u +%F)"; \
	  $(SIGNOFF) sim signoff/rocap.toml offset --corner slow --samples 30 2>&1; \
	  echo "exit status $$?"; } | tee runs/mc.txt

# The nominal and samples 1..30 (31 runs) at the bench's own tolerance alone, 1e-4, in
# build/mc_cal/; --at fclk=100e3 leaves out the 250 kHz nominal that the stretch rows would add,
# and --at rtol=1e-4 (the deck's own value) names each run folder ..._rtol_0.0001 as the sweep's
# are and puts the tolerance in each run.sp. runs/mc_cal.txt: each sample's periods, residual and
# state (completed, or its stop or post.tcl's reason), and the statistics of the samples that
# completed (scripts/calrecord.tcl with one tolerance).
mc-cal: logic-so layout
	$(call cal_record,build/mc_cal,runs/mc_cal.txt,make mc-cal,--corner slow --samples 30 --at mis=230f,-corners slow -mis 230f -samples 30,$(CAL_RTOL))

test: logic-test
	tclsh tests/all.tcl

# The configurations share the machine: signoff/rocap.toml, whose spec check is most of CI, on
# every core; when it reaches its planted faults (build/signoff/rocap/faults appears; each fault
# then gets a third of its jobs), every other configuration starts on half the cores (the drawn blocks' own:
# signoff/core.toml, DRC, LVS, extraction, the core bench at three corners and a layout fault,
# 19.6 CPU-minutes of runs in the CI run of c842715; signoff/feedback.toml, trim.toml
# and cmp.toml, DRC, LVS, extraction and an ac or short transient bench at three corners, about
# a minute each), their output printed once they end.
CHECK_CORES ?= $(shell nproc)

check: logic-so test layout
	@status=0; cores=$(CHECK_CORES); rest=$$(( cores > 3 ? cores / 2 : 1 )); pids=""; \
	mkdir -p $(BUILD)/check; rm -rf $(BUILD)/signoff/rocap; \
	echo "== signoff run signoff/rocap.toml -j $$cores"; \
	$(SIGNOFF) run signoff/rocap.toml -j $$cores & rocap=$$!; \
	while kill -0 $$rocap 2>/dev/null && [ ! -d $(BUILD)/signoff/rocap/faults ]; do sleep 5; done; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/rocap.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config -j $$rest, beside signoff/rocap.toml's faults (output below once it ends)"; \
	  $(SIGNOFF) run $$config -j $$rest > $(BUILD)/check/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	wait $$rocap || status=1; \
	for p in $$pids; do \
	  wait $${p%%:*} || status=1; \
	  echo "== signoff run signoff/$${p#*:}.toml"; cat $(BUILD)/check/$${p#*:}.log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
