# zocarry -- carry cells for SKY130 hd rows.  `make help` lists every target.
#   make        cells, views and the carry report on the default kit (sky130A)
#   make test   every sign-off gate and every damaged copy; ends "N passed, N failed"
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A
export ZC_BUILD ?= $(CURDIR)/build
# one thread per ngspice / OpenMP run: results do not depend on the machine
export OMP_NUM_THREADS := 1
# (nproc answers OMP_NUM_THREADS, exported as 1 above: ask it without)
JOBS  ?= $(shell env -u OMP_NUM_THREADS nproc)
B     := $(ZC_BUILD)
# the one cell list (tcl/env.tcl); LAYOUTS adds the cells drawn and signed off whose
# views are not built yet (zc::drawn)
CELLS   := $(shell echo 'source tcl/env.tcl; puts $$zc::cells' | tclsh)
LAYOUTS := $(shell echo 'source tcl/env.tcl; puts [zc::layouts]' | tclsh)
MAGIC  = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all help kitcheck test clean
all: kitcheck cells views lib report ## (default) cells, views into lib/, reports/carry.md and UNMET.md

help:
	@echo "zocarry targets (PDK=$(PDK), PDK_ROOT=$(PDK_ROOT), build in $(B)):"
	@grep -hE '^[a-zA-Z0-9_.-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | sort -u | awk -F'\t' '{printf "  %-14s %s\n", $$1, $$2}'

kitcheck: ## stop with "nokit" unless PDK is a known, installed kit
	@tclsh tcl/kitcheck.tcl

include $(sort $(wildcard mk/*.mk))

# `make test` rebuilds into build/ only: the committed lib/, reports/ and UNMET.md are
# what the checks compare against, so it never writes them.
test: kitcheck cells extract views $(REPORT_FIG) $(REPORT_CACHE) block ## rebuild everything in build/, then run every gate and damaged copy
	tclsh tests/run.tcl -j $(JOBS)

clean: ## remove the build folder
	rm -rf $(B)
