# mk/calsweep.mk -- the calibration bench's records in runs/: the sweep at two transient
# tolerances, and the recipe that it shares with make mc-cal.
#
# Included by the top Makefile, which sets SIGNOFF; every target runs from the project's root, and
# the folders below are named from it, so that the records name no machine path.
#
#   make cal-sweep   tb/cal.sp at slow and fast, 100 kHz, C1 - C2 = -310, -230, -170, -90, 0, +90,
#                    +170, +230 and +310 fF, each at reltol 1e-4 (the bench's own, its deck
#                    parameter rtol) and at 1e-3, the comparison that shows why the bench runs at
#                    1e-4 (at 1e-3 the first sweep stopped 2 of 18 runs and read every fast-corner
#                    residual 0.24-0.35 mV high; doc/failures.md). Both by --at rtol=...: 36 runs in
#                    one `signoff sim`, at most CAL_JOBS (4) at once, one ngspice thread each, in
#                    build/cal_sweep/; the record runs/cal_sweep.txt (scripts/calrecord.tcl) gives
#                    every case's periods and residual at both tolerances, their difference and
#                    each run's stop, and names every case that moves by more than 0.1 mV.
#
# cal_record is the recipe that make cal-sweep and make mc-cal (top Makefile) share: it empties
# DIR, keeps the commit and `git status --porcelain` (DIR/tree.txt) as the runs start, runs
# signoff at the tolerances RTOLS (--at rtol=RTOLS: two for the sweep, the bench's own first; one,
# the bench's own, for make mc-cal) into DIR/runs (which signoff empties first; its output on the
# terminal and in DIR/signoff.log, its exit status in DIR/status) and then writes the record.
# signoff's exit status does not decide the target's: a run that stopped or failed is the
# record's content. The target fails when the record cannot be written (a missing run folder,
# post.log or log line: scripts/calrecord.tcl says which), and then leaves the committed record
# as it was.
#
#   $(call cal_record,DIR,RECORD,TITLE,SIGNOFF ARGUMENTS,RECORD ARGUMENTS,RTOLS)

CAL_JOBS    ?= 4
# the bench's own tolerance (tb/cal.sp: rtol = 1e-4), which make mc-cal runs alone
CAL_RTOL    := 1e-4
# the sweep's: the bench's own first, then 1e-3, the comparison
CALSWEEP_RTOLS := $(CAL_RTOL),1e-3
CAL_FCLK    := 100e3
CALSWEEP_DIR     := build/cal_sweep
CALSWEEP_CORNERS := slow,fast
CALSWEEP_MIS     := -310f,-230f,-170f,-90f,0f,90f,170f,230f,310f

define cal_record
	rm -rf $(1)
	mkdir -p $(1) runs
	@set -e; \
	cmd="$(SIGNOFF) sim signoff/rocap.toml cal $(4) --at fclk=$(CAL_FCLK) --at rtol=$(6) -j $(CAL_JOBS) --out $(1)/runs"; \
	commit=$$(git rev-parse --short HEAD); \
	git status --porcelain > $(1)/tree.txt; \
	started=$$(date -u '+%F %H:%M'); \
	echo "$(3): $$cmd (started $$started UTC)"; \
	{ status=0; $$cmd || status=$$?; echo $$status > $(1)/status; } 2>&1 | tee $(1)/signoff.log; \
	test -s $(1)/status || { echo "$(3): signoff's exit status was not kept" >&2; exit 1; }; \
	echo "$(3): signoff exited $$(cat $(1)/status) at $$(date -u '+%F %H:%M') UTC; writing $(2)"; \
	tclsh scripts/calrecord.tcl -out $(2) -title "$(3)" -command "$$cmd" -commit "$$commit" \
	  -tree $(1)/tree.txt -started "$$started" -status "$$(cat $(1)/status)" \
	  -fclk $(CAL_FCLK) -rtols $(6) $(5) $(1)/runs
endef

.PHONY: cal-sweep

cal-sweep: logic-so layout
	$(call cal_record,$(CALSWEEP_DIR),runs/cal_sweep.txt,make cal-sweep,--corner $(CALSWEEP_CORNERS) --at mis=$(CALSWEEP_MIS),-corners $(CALSWEEP_CORNERS) -mis $(CALSWEEP_MIS),$(CALSWEEP_RTOLS))
