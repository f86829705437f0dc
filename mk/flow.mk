# Calibration logic on the kit's stock OpenROAD flow (flow/config.mk, flow/rocap_cal.sdc), timed
# one library corner at a time by flow/run.tcl.
#
# Included by the top Makefile, which sets ROOT (the project's root).
# Alone: make -f mk/flow.mk ROOT=$PWD flow
#
#   flow    runs the flow into build/flow/ and prints setup_slack_slow_ns, hold_slack_slow_ns,
#           setup_slack_fast_ns, hold_slack_fast_ns and violations; fails if any step fails

FLOW_MK := $(lastword $(MAKEFILE_LIST))
ROOT    ?= $(abspath $(dir $(FLOW_MK))..)

.PHONY: flow

flow:
	tclsh $(ROOT)/flow/run.tcl
