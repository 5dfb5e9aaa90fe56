# mk/cells.mk -- layout of our cells: Magic runs cells/<cell>/layout.tcl (which
# sources tcl/magic/stdcell.tcl) and writes $(B)/cells/<cell>.{mag,gds}.
# The scripts end with "exit 1" on any Tcl error; a script that dies before that
# (Magic then exits 0) leaves no layout, which the recipe turns into a failure.
CELL_LIB := tcl/magic/stdcell.tcl tcl/env.tcl
CELL_OUT := $(foreach c,$(LAYOUTS),$(B)/cells/$(c).mag $(B)/cells/$(c).gds)

.PHONY: cells
cells: $(CELL_OUT) ## draw our cells in Magic: build/cells/<cell>.{mag,gds}

# one Magic run makes both files of a cell (grouped pattern targets)
$(B)/cells/%.mag $(B)/cells/%.gds: cells/%/layout.tcl $(CELL_LIB) | kitcheck
	@mkdir -p $(B)/cells
	@rm -f $(B)/cells/$*.mag $(B)/cells/$*.gds
	$(MAGIC) $< </dev/null > $(B)/cells/$*.log 2>&1 || { tail -n 20 $(B)/cells/$*.log; exit 1; }
	@test -s $(B)/cells/$*.mag && test -s $(B)/cells/$*.gds || { tail -n 20 $(B)/cells/$*.log; echo "cells: no layout written for $*"; exit 1; }
