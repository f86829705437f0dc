# mk/sensorsweep.mk -- make sensor-sweep: the gain bench over the sensor envelope, and the record
# runs/sensor_sweep.txt. Not in CI.
#
# The sensor envelope (tb/sensor.spice, the datasheet's): a MEMS die's proof-mass lead resistance
# rlead 0-10 kohm, cmass 0-5 pF more on the proof mass, celec 0-2 pF more on each electrode. The
# rows gain_pos_env and gain_neg_env of signoff/rocap.toml simulate its far corner (10 kohm, 5 pF,
# 2 pF) at every corner; this target shows whether that is the worst of the envelope's eight
# corners: tb/gain.sp at every one of them, at typ, slow and fast, each at its own supply, at
# 100 and 250 kHz (48 runs), through one `signoff sim` a corner, the three side by side on
# SWEEP_JOBS cores each (one ngspice thread a run), in build/sensor_sweep/CORNER/. The record
# (scripts/sensorsweep.tcl) gives every point's gain errors and zero level and their change from
# the ideal sensor, and names the worst point at each corner and clock. It is written whatever
# the runs did (a stopped run is named there); the target fails when it cannot be written.
# signoff's exit status does not decide the target's: the rows it prints are the nominal ones'
# limits on points that are not rows. Cost at the time of writing: about 48 gain runs of 4 to 5
# CPU-minutes (some 200 CPU-minutes, 30 minutes of wall time on 8 cores).

SWEEP_DIR     := build/sensor_sweep
SWEEP_JOBS    ?= 3
SWEEP_CORNERS := typ:1.2 slow:1.08 fast:1.32
SWEEP_AT      := --at fclk=100e3,250e3 --at rlead=0,10k --at cmass=0,5p --at celec=0,2p

.PHONY: sensor-sweep sensor-sweep-record

# The record alone, from the run folders that make sensor-sweep left in build/sensor_sweep/
# (its commands and start are kept there beside them).
define sweep_record
	@set -e; \
	status=""; for cv in $(SWEEP_CORNERS); do c=$${cv%%:*}; \
	  if [ -s $(SWEEP_DIR)/$$c.status ]; then status="$$status $$c $$(cat $(SWEEP_DIR)/$$c.status)"; \
	  else status="$$status $$c not kept"; fi; done; \
	echo "make sensor-sweep: signoff exited:$$status; writing runs/sensor_sweep.txt"; \
	tclsh scripts/sensorsweep.tcl -out runs/sensor_sweep.txt -command "$$(cat $(SWEEP_DIR)/commands)" \
	  -commit "$$(cat $(SWEEP_DIR)/commit)" -started "$$(cat $(SWEEP_DIR)/started)" -status "$$status" \
	  -corners typ,slow,fast -fclks 100e3,250e3 \
	  $(SWEEP_DIR)/typ $(SWEEP_DIR)/slow $(SWEEP_DIR)/fast
endef

sensor-sweep: layout
	rm -rf $(SWEEP_DIR)
	mkdir -p $(SWEEP_DIR) runs
	@set -e; \
	echo "$$(git rev-parse --short HEAD) ($$(git status --porcelain --untracked-files=no | wc -l) tracked files changed)" > $(SWEEP_DIR)/commit; \
	date -u '+%F %H:%M' > $(SWEEP_DIR)/started; \
	cmds=""; \
	for cv in $(SWEEP_CORNERS); do \
	  c=$${cv%%:*}; v=$${cv#*:}; \
	  cmd="$(SIGNOFF) sim signoff/rocap.toml gain --corner $$c --at vdd=$$v $(SWEEP_AT) -j $(SWEEP_JOBS) --out $(SWEEP_DIR)/$$c"; \
	  echo "make sensor-sweep: $$cmd"; \
	  cmds="$$cmds; $$cmd"; \
	  ( st=0; $$cmd > $(SWEEP_DIR)/$$c.log 2>&1 || st=$$?; echo $$st > $(SWEEP_DIR)/$$c.status ) & \
	done; \
	echo "$${cmds#; }" > $(SWEEP_DIR)/commands; \
	wait
	$(sweep_record)

sensor-sweep-record:
	$(sweep_record)
