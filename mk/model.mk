# The real-number model's records (make model), included by the top Makefile (ROOT, BUILD,
# SIGNOFF).
#
#   make model   runs the bench "model" of signoff/rocap.toml at typ, slow and fast (its block
#                benches give the model its parameters at each corner; its transistor gain run
#                sits beside them), then the model's 200 Hz, 100 fF sine over 200 cycles and its
#                calibration over every C1 - C2 in -310..+310 fF at comparator offsets of 0 and
#                +-3 sigma (scripts/model.tcl records): runs/model.txt, failures included.
#                The typical corner's parameters become model/typ/params.svh, which the logic's
#                Icarus bench of rocap_cal around the model reads (mk/logic.mk).

MODEL_CORNERS := typ slow fast

.PHONY: model

model: layout
	rm -rf $(BUILD)/model
	mkdir -p $(BUILD)/model runs
	status=0; pids=; for c in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/rocap.toml model --corner $$c --out $(BUILD)/model/$$c \
	    > $(BUILD)/model/$$c.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for c in $(MODEL_CORNERS); do echo "== $$c"; cat $(BUILD)/model/$$c.log; done; \
	tclsh scripts/model.tcl records runs/model.txt \
	  $(foreach c,$(MODEL_CORNERS),$(BUILD)/model/$(c)/spec/model/$(c)) || status=1; \
	cp $(BUILD)/model/typ/spec/model/typ/params.svh model/typ/params.svh || status=1; \
	cat runs/model.txt; exit $$status
