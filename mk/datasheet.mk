# The datasheet: doc/datasheet.md and its plots doc/plots/*.png, written by scripts/datasheet.tcl
# from the folders that completed sign-off runs leave behind (report.json, spec/values.csv and each
# bench run's data): `signoff run signoff/rocap.toml` in build/signoff/rocap and `signoff run
# signoff/core.toml` in build/signoff/core. It runs no simulation; run the sign-off first. The
# plots need gnuplot (Debian package gnuplot-nox), and the layout picture doc/core_layout.png
# (make layout-png) must exist. Any missing or garbled input fails the target and leaves the
# committed datasheet as it was.
#
# Included by the top Makefile, which sets ROOT (the project's root) and BUILD ($(ROOT)/build).
# Alone: make -f mk/datasheet.mk ROOT=$PWD BUILD=$PWD/build datasheet
#
#   datasheet          from DATASHEET_RUNS (default: the two sign-off folders above)
#
# Other folders, such as those of `signoff sim signoff/rocap.toml BENCH --out DIR`, which have no
# report.json and no verdict: make datasheet DATASHEET_RUNS="DIR ..." DATASHEET_FLAGS=-sim

DATASHEET_MK    := $(lastword $(MAKEFILE_LIST))
ROOT            ?= $(abspath $(dir $(DATASHEET_MK))..)
BUILD           ?= $(ROOT)/build
DATASHEET_RUNS  ?= $(BUILD)/signoff/rocap $(BUILD)/signoff/core
DATASHEET_FLAGS ?=

.PHONY: datasheet

datasheet:
	cd $(ROOT) && tclsh scripts/datasheet.tcl $(DATASHEET_FLAGS) -work $(BUILD)/datasheet $(DATASHEET_RUNS)
