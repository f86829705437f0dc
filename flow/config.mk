# rocap_cal on the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2,
# sg13g2_stdcell). Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.tcl runs it into
# build/flow/ and times the result.

ROCAP_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROCAP_ROOT := $(patsubst %/,%,$(dir $(ROCAP_FLOW)))

export DESIGN_NAME     = rocap_cal
export DESIGN_NICKNAME = rocap_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ROCAP_ROOT)/rtl/rocap_cal.sv
export SDC_FILE      = $(ROCAP_FLOW)/rocap_cal.sdc

# Repair against both library corners, not the typical one alone: the stock flow repairs one
# corner unless given two. Slow: 1.08 V, 125 C; fast: 1.32 V, -40 C (the kit's stock views).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired 150 ps past zero: the timing of flow/run.tcl adds a 5 % derate and reads the
# extracted parasitics, which the flow's repair does not see. The tightest check is rst_n's
# removal (its earliest release right at the edge); a 50 ps margin left it 31 ps at fast.
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0

# About 15 flip-flops and 40 gates. The power ring (TopMetal1/TopMetal2, 16.5 um wide with its
# offset) needs a core of 100 um or more set 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# The clock tree: Liberty's fanout limit of 8 binds it too, so leaves of 8 sinks at most, and a
# buffer distance for the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells only: the decap cells break the kit's Metal1 rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The only seed of the flow, fixed so that a run repeats.
export OR_SEED = 1
