# mk/report.mk -- the ripple-chain bench, the carry report and UNMET.md (issue 2).
#   make report   bench -> build/report/figures.tcl -> reports/carry.md + UNMET.md,
#                 then every figure cross-checked (build/report/crosscheck.pass)
#   make unmet    print UNMET.md
# The bench and the cross-check run at most REPORT_JOBS ngspice processes at once.
REPORT_JOBS    ?= 2
REPORT_CORNERS := $(shell echo 'source spec/corners.tcl; puts [dict keys $$zc::corners]' | tclsh)
REPORT_LIB     := tcl/report/lib.tcl tcl/env.tcl spec/corners.tcl spec/targets.tcl spec/liberty.tcl
# UNMET.md also reads the brief and which checks exist
REPORT_BRIEF   := tcl/report/brief.tcl spec/brief.tcl tests/registry.tcl $(wildcard tests/suites/*.tcl)
REPORT_FIG     := $(B)/report/figures.tcl
REPORT_XC      := $(B)/report/crosscheck.pass
REPORT_VIEWS   := $(B)/views/zocarry.lef $(foreach k,$(REPORT_CORNERS),$(B)/views/zocarry__$(k).lib)

.PHONY: report report-check report-figures report-cache unmet

# `make report` rewrites the committed report; `make test` only reads it (it builds the
# figures and the cross-check of the committed report), so the report has no file rule
# (the views are built before the sub-make checks the report, so no two makes build them)
report: $(REPORT_FIG) $(REPORT_VIEWS) tcl/report/write.tcl $(REPORT_LIB) $(REPORT_BRIEF) ## ripple-chain bench -> reports/carry.md and UNMET.md, every figure cross-checked
	tclsh tcl/report/write.tcl $(REPORT_FIG) reports/carry.md UNMET.md
	$(MAKE) --no-print-directory $(REPORT_XC)
report-figures: $(REPORT_FIG) ## the ripple-chain bench alone: build/report/figures.tcl
report-check: $(REPORT_XC) ## cross-check reports/carry.md: single-stage benches, our Liberty, LEF, netlists
unmet: ## print UNMET.md (figure targets missed, brief items not built)
	@cat UNMET.md

# extraction of the chains' cells (kit cells from copies of their .mag) and of the
# Manchester section (a drawn cell: its layout, no views yet), the chains and the sections
$(REPORT_FIG): $(foreach c,$(LAYOUTS),$(B)/cells/$(c).mag) tcl/report/bench.tcl $(REPORT_LIB) \
		tcl/signoff/extract.tcl tcl/signoff/common.tcl | kitcheck
	tclsh tcl/report/bench.tcl -j $(REPORT_JOBS) -o $@

# `make test` needs the cross-check's simulations of the committed report (the report
# checks reuse them) but leaves the verdict to the check report.crosscheck
REPORT_CACHE := $(B)/report/crosscheck.cache
# (the phony target after the variable: a prerequisite list is expanded when it is read)
report-cache: $(REPORT_CACHE) ## the cross-check's simulations of the committed report (the report checks reuse them)
$(REPORT_CACHE): reports/carry.md $(REPORT_FIG) tcl/report/crosscheck.tcl $(REPORT_LIB) $(REPORT_VIEWS) \
		tcl/liberty/liberty.tcl $(foreach c,$(LAYOUTS),cells/$(c)/schematic.spice $(B)/cells/$(c).gds)
	-tclsh tcl/report/crosscheck.tcl -j $(REPORT_JOBS) reports/carry.md > $(B)/report/crosscheck.log
	@touch $@

# the pass file is written only when every figure is within tolerance
$(REPORT_XC): reports/carry.md $(REPORT_FIG) tcl/report/crosscheck.tcl $(REPORT_LIB) $(REPORT_VIEWS) \
		tcl/liberty/liberty.tcl $(foreach c,$(LAYOUTS),cells/$(c)/schematic.spice $(B)/cells/$(c).gds)
	@rm -f $@
	tclsh tcl/report/crosscheck.tcl -j $(REPORT_JOBS) reports/carry.md > $(B)/report/crosscheck.log \
		|| { grep -v '^ok' $(B)/report/crosscheck.log; exit 1; }
	@tail -n 1 $(B)/report/crosscheck.log
	@touch $@
