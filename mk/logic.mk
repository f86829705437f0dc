# Calibration logic: the d_cosim model of rocap_cal for ngspice, built by Verilator.
#
# Included by the top Makefile, which sets ROOT (the project's root) and BUILD ($(ROOT)/build).
# Alone: make -f mk/logic.mk ROOT=$PWD BUILD=$PWD/build logic-so
#
#   $(BUILD)/rocap_cal_ng.so     loaded by the d_cosim instance in tb/logic.spice
#   logic-test                   the Icarus benches in tests/logic: the search against a model of
#                                the path (failures = N) and the reset test (unknown_outputs = N);
#                                and rocap_cal around the real-number model (model/rocap_model.sv
#                                with the typical corner's parameters, model/typ/params.svh):
#                                calibration of every C1 - C2 in -310..+310 fF by 1 fF, at
#                                comparator offsets of 0 and +-3 sigma (+-5.25 mV), each case
#                                checked against the specification's +-12 mV residual and 32
#                                periods (failures = N)
#
# ngspice's vlnggen script runs Verilator twice (C++ model, then the model with ngspice's shim)
# and links the shared library in its working directory. It names the library after the first
# argument that ends in ".v", so with .sv sources it writes ".so"; the rule takes either name.
# It exits 0 when Verilator fails, so the rule checks for the library itself.
# Verilator compiles with its own -Os; nothing here adds -march=native.

LOGIC_MK := $(lastword $(MAKEFILE_LIST))
ROOT     ?= $(abspath $(dir $(LOGIC_MK))..)
BUILD    ?= $(ROOT)/build

LOGIC_RTL    := $(ROOT)/rtl/rocap_cal.sv
LOGIC_WRAP   := $(ROOT)/tb/cosim/rocap_cal_ng.sv
LOGIC_VLTDIR := $(BUILD)/logic-vlnggen
LOGIC_VFLAGS := --top-module rocap_cal_ng -Wall

.PHONY: logic-so logic-lint logic-test

logic-so: $(BUILD)/rocap_cal_ng.so

$(BUILD)/rocap_cal_ng.so: $(LOGIC_RTL) $(LOGIC_WRAP) $(LOGIC_MK)
	rm -rf $(LOGIC_VLTDIR) $@
	mkdir -p $(LOGIC_VLTDIR)
	cd $(LOGIC_VLTDIR) && ngspice vlnggen -- $(LOGIC_VFLAGS) $(LOGIC_WRAP) $(LOGIC_RTL) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	cd $(LOGIC_VLTDIR) && for so in rocap_cal_ng.so .so; do \
	  if [ -f $$so ]; then mv $$so $@; break; fi; done
	@test -f $@ || { cat $(LOGIC_VLTDIR)/vlnggen.log; echo "logic.mk: vlnggen made no library" >&2; exit 1; }

logic-lint: $(LOGIC_RTL) $(LOGIC_WRAP)
	verilator --lint-only -Wall $(LOGIC_RTL)
	verilator --lint-only $(LOGIC_VFLAGS) $(LOGIC_WRAP) $(LOGIC_RTL)

# Icarus benches: each prints its figures and ends through $$fatal (exit 1) when it fails. The
# target prints their figures (`name = N`) and exits 0 when every bench printed them, so that a
# failing case is a figure that its row judges; a bench that printed none (a crash) exits 1.
LOGIC_TESTDIR := $(BUILD)/logic-tests
LOGIC_IVFLAGS := -g2012 -Wall -Wno-timescale

$(LOGIC_TESTDIR)/%.vvp: $(ROOT)/tests/logic/%.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_TESTDIR)
	iverilog $(LOGIC_IVFLAGS) -o $@ $^

LOGIC_MODEL := $(ROOT)/model/rocap_model_tb.sv $(ROOT)/model/rocap_model.sv
LOGIC_PARAMS := $(ROOT)/model/typ

$(LOGIC_TESTDIR)/rocap_model_cal.vvp: $(LOGIC_MODEL) $(LOGIC_PARAMS)/params.svh $(LOGIC_RTL)
	mkdir -p $(LOGIC_TESTDIR)
	iverilog $(LOGIC_IVFLAGS) -I $(LOGIC_PARAMS) -o $@ $(LOGIC_MODEL) $(LOGIC_RTL)

logic-test: $(LOGIC_TESTDIR)/rocap_cal_tb.vvp $(LOGIC_TESTDIR)/rocap_cal_reset_tb.vvp \
            $(LOGIC_TESTDIR)/rocap_model_cal.vvp
	@run() { log=$(LOGIC_TESTDIR)/$$1.log; shift; vvp -n "$$@" > $$log 2>&1; \
	  figures=$$(grep -E '^(cases|failures|checks|unknown_outputs|reset_errors) = ' $$log) \
	    || { cat $$log; echo "logic.mk: $$log printed no figures" >&2; return 1; }; \
	  echo "$$figures"; }; \
	run rocap_cal_tb $(LOGIC_TESTDIR)/rocap_cal_tb.vvp && \
	run rocap_cal_reset_tb $(LOGIC_TESTDIR)/rocap_cal_reset_tb.vvp && \
	for vosc in 0 5.25e-3 -5.25e-3; do \
	  echo "# rocap_cal around the model, comparator offset $$vosc V"; \
	  run rocap_model_cal_$$vosc $(LOGIC_TESTDIR)/rocap_model_cal.vvp +mode=cal +check +vosc=$$vosc \
	    || exit 1; \
	done
