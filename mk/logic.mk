# Calibration logic: the d_cosim model of rocap_cal for ngspice, built by Verilator.
#
# Included by the top Makefile, which sets ROOT (the project's root) and BUILD ($(ROOT)/build).
# Alone: make -f mk/logic.mk ROOT=$PWD BUILD=$PWD/build logic-so
#
#   $(BUILD)/rocap_cal_ng.so     loaded by the d_cosim instance in tb/logic.spice
#   logic-test                   the Icarus benches in tests/logic: the search against a model of
#                                the path (failures = N) and the reset test (unknown_outputs = N)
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

# Icarus benches: each prints its figures and ends through $$fatal (exit 1) when it fails.
LOGIC_TESTDIR := $(BUILD)/logic-tests
LOGIC_IVFLAGS := -g2012 -Wall -Wno-timescale

$(LOGIC_TESTDIR)/%.vvp: $(ROOT)/tests/logic/%.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_TESTDIR)
	iverilog $(LOGIC_IVFLAGS) -o $@ $^

logic-test: $(LOGIC_TESTDIR)/rocap_cal_tb.vvp $(LOGIC_TESTDIR)/rocap_cal_reset_tb.vvp
	vvp -n $(LOGIC_TESTDIR)/rocap_cal_tb.vvp > $(LOGIC_TESTDIR)/rocap_cal_tb.log 2>&1 \
	  || { cat $(LOGIC_TESTDIR)/rocap_cal_tb.log; exit 1; }
	grep -E '^(cases|failures) = ' $(LOGIC_TESTDIR)/rocap_cal_tb.log
	vvp -n $(LOGIC_TESTDIR)/rocap_cal_reset_tb.vvp > $(LOGIC_TESTDIR)/rocap_cal_reset_tb.log 2>&1 \
	  || { cat $(LOGIC_TESTDIR)/rocap_cal_reset_tb.log; exit 1; }
	grep -E '^(checks|unknown_outputs|reset_errors) = ' $(LOGIC_TESTDIR)/rocap_cal_reset_tb.log
