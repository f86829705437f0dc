# The datasheet: doc/datasheet.md and its plots doc/plots/*.png, and the results section of
# README.md, written by scripts/datasheet.tcl from the folders that completed sign-off runs leave
# behind (report.json, spec/values.csv and each bench run's data): `signoff run
# signoff/NAME.toml` in build/signoff/NAME for every configuration (rocap, the whole IP, and each
# drawn block's), with build/signoff/commit.txt, the commit that they ran. It runs no
# simulation; run the sign-off first (make check). The plots need gnuplot (Debian package
# gnuplot-nox), and each drawn block's picture doc/CELL_layout.png (make layout-png) must exist. Any
# missing or garbled input fails the target and leaves the committed datasheet and README as
# they were.
#
# Included by the top Makefile, which sets ROOT (the project's root) and BUILD ($(ROOT)/build).
# Alone: make -f mk/datasheet.mk ROOT=$PWD BUILD=$PWD/build datasheet
#
#   datasheet          from DATASHEET_RUNS (default: the sign-off folders above)
#   signoff-commit     writes SIGNOFF_COMMIT (build/signoff/commit.txt): `commit` (git rev-parse
#                      --short HEAD), `date` (UTC) and `tree` (clean, or the number of tracked
#                      files modified). make check runs it before its `signoff run`s (signoff
#                      empties only each configuration's own folder, so the file stays beside them)
#
# Other folders, such as those of `signoff sim signoff/rocap.toml BENCH --out DIR`, which have no
# report.json and no verdict, need a commit.txt in the folder that holds DIR (make
# signoff-commit SIGNOFF_COMMIT=PARENT/commit.txt before the run) and leave the README alone:
# make datasheet DATASHEET_RUNS="DIR ..." DATASHEET_FLAGS=-sim DATASHEET_README=

DATASHEET_MK     := $(lastword $(MAKEFILE_LIST))
ROOT             ?= $(abspath $(dir $(DATASHEET_MK))..)
BUILD            ?= $(ROOT)/build
DATASHEET_RUNS   ?= $(patsubst %.toml,$(BUILD)/signoff/%,$(notdir $(filter-out %.limits.toml,$(wildcard $(ROOT)/signoff/*.toml))))
DATASHEET_FLAGS  ?=
DATASHEET_README ?= $(ROOT)/README.md
SIGNOFF_COMMIT   ?= $(BUILD)/signoff/commit.txt

.PHONY: datasheet signoff-commit

datasheet:
	cd $(ROOT) && tclsh scripts/datasheet.tcl $(DATASHEET_FLAGS) -work $(BUILD)/datasheet \
	  $(if $(DATASHEET_README),-readme $(DATASHEET_README)) $(DATASHEET_RUNS)

check: signoff-commit

signoff-commit:
	@mkdir -p $(dir $(SIGNOFF_COMMIT))
	@commit=$$(git -C $(ROOT) rev-parse --short HEAD) || { echo "datasheet.mk: git rev-parse failed" >&2; exit 1; }; \
	modified=$$(git -C $(ROOT) status --porcelain --untracked-files=no) || { echo "datasheet.mk: git status failed" >&2; exit 1; }; \
	n=$$(printf '%s' "$$modified" | grep -c .); \
	{ echo "commit $$commit"; echo "date $$(date -u '+%F %T') UTC"; \
	  if [ "$$n" = 0 ]; then echo "tree clean"; else echo "tree $$n modified"; fi; } > $(SIGNOFF_COMMIT).new
	@mv $(SIGNOFF_COMMIT).new $(SIGNOFF_COMMIT)
	@echo "datasheet.mk: $(SIGNOFF_COMMIT): $$(tr '\n' ' ' < $(SIGNOFF_COMMIT))"
