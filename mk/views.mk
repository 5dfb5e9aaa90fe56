# mk/views.mk -- characterization and the library views (LEF, Liberty, Verilog).
#   make char    every cell's tables at every corner: build/char/<corner>/<cell>.tcl
#   make views   build/views/{zocarry.lef, zocarry__<corner>.lib, zocarry.v, zocarry__timing.v}
#   make lib     copy build/views/* to lib/ (the committed copies)
#   make char-refresh CELL=<cell>   characterize a cell whose cell.tcl says char {... reuse 1}
#                for real (hours; CHAR_WORKERS ngspice processes at once) and write its
#                committed results cells/<cell>/<cell>__{maxcap,<corner>}.char.tcl
# A cell whose cell.tcl says char {... reuse 1} is not characterized by `make char`: its
# results (build/char/maxcap/<cell>.tcl, build/char/<corner>/<cell>.tcl) are copies of
# the committed ones when their `sources` hash (zc::char::sources_hash) is the current
# one; otherwise the rule stops and names the command that refreshes them.
# CHAR_NETLIST=rc (default) characterizes the extracted R+C netlists of the layout;
# CHAR_NETLIST=schematic the hand schematics (pre-layout, into build/char-schematic and
# build/views-schematic, never copied to lib/).
CHAR_NETLIST ?= rc
CHAR_CORNERS := $(shell echo 'source spec/corners.tcl; puts [dict keys $$zc::corners]' | tclsh)
CHAR_SUFFIX  := $(if $(filter schematic,$(CHAR_NETLIST)),-schematic,)
CHAR_DIR     := $(B)/char$(CHAR_SUFFIX)
VIEWS_DIR    := $(B)/views$(CHAR_SUFFIX)
CHAR_COMMON  := tcl/char/charlib.tcl tcl/env.tcl spec/corners.tcl spec/liberty.tcl
char_netlist  = $(if $(CHAR_SUFFIX),cells/$(1)/schematic.spice,$(B)/ext/$(1)/$(1).rc.spice)

# cells with committed results (char {... reuse 1}), among every cell with a layout; the
# files their results depend on (zc::char::sources_files)
CHAR_REUSE   := $(if $(CHAR_SUFFIX),,$(shell echo 'source tcl/char/charlib.tcl; puts [zc::char::reuse_cells]' | tclsh))
char_sources  = $(shell echo 'source tcl/char/charlib.tcl; puts [zc::char::sources_files $(1)]' | tclsh)
CHAR_WORKERS ?= 1
CHAR_RESULTS := $(foreach k,$(CHAR_CORNERS),$(foreach c,$(CELLS),$(CHAR_DIR)/$(k)/$(c).tcl))
VIEWS_LIBS   := $(foreach k,$(CHAR_CORNERS),$(VIEWS_DIR)/zocarry__$(k).lib)
VIEWS_ALL    := $(VIEWS_DIR)/zocarry.lef $(VIEWS_LIBS) $(VIEWS_DIR)/zocarry.v $(VIEWS_DIR)/zocarry__timing.v

.PHONY: char views lib char-refresh

char: $(CHAR_RESULTS) ## every cell's characterization results at every corner in build/char/ (the committed ones while current; make char-refresh regenerates)
views: $(VIEWS_ALL) ## LEF, Liberty (tt, ss), Verilog models and timing view into build/views/
lib: $(VIEWS_ALL) ## copy build/views/* to lib/ (the committed views)
	@test -z "$(CHAR_SUFFIX)" || { echo "make lib: views from the schematics are never committed"; exit 1; }
	mkdir -p lib
	cp $(VIEWS_ALL) lib/

# max_capacitance search (slow corner) once per cell, shared by every corner's tables
define maxcap_rule
$(CHAR_DIR)/maxcap/$(1).tcl: $(call char_netlist,$(1)) cells/$(1)/cell.tcl tcl/char/characterize.tcl $(CHAR_COMMON) | kitcheck
	@mkdir -p $$(@D)
	tclsh tcl/char/characterize.tcl -maxcap $(1) $$< $$@
endef
$(foreach c,$(filter-out $(CHAR_REUSE),$(CELLS)),$(eval $(call maxcap_rule,$(c))))

define char_rule
$(CHAR_DIR)/$(1)/$(2).tcl: $(call char_netlist,$(2)) cells/$(2)/cell.tcl $(CHAR_DIR)/maxcap/$(2).tcl tcl/char/characterize.tcl $(CHAR_COMMON) | kitcheck
	@mkdir -p $$(@D)
	tclsh tcl/char/characterize.tcl $(2) $(1) $$< $$@ $(CHAR_DIR)/maxcap/$(2).tcl
endef
$(foreach k,$(CHAR_CORNERS),$(foreach c,$(filter-out $(CHAR_REUSE),$(CELLS)),$(eval $(call char_rule,$(k),$(c)))))

# committed results (maxcap and every corner) of a reuse cell: copied when current
define reuse_rule
$(CHAR_DIR)/$(1)/$(2).tcl: cells/$(2)/$(2)__$(1).char.tcl $(call char_sources,$(2)) tcl/char/reuse.tcl
	@mkdir -p $$(@D)
	tclsh tcl/char/reuse.tcl $(2) $$< $$@
endef
$(foreach c,$(CHAR_REUSE),$(foreach k,maxcap $(CHAR_CORNERS),$(eval $(call reuse_rule,$(k),$(c)))))

# the real characterization of a reuse cell, into build/char/ and the committed files
char-refresh: | kitcheck ## CELL=<cell>: characterize a cell with committed results (hours; CHAR_WORKERS=N at once) and write cells/<cell>/<cell>__*.char.tcl
	@test -n "$(CELL)" || { echo "make char-refresh: give CELL=<cell>"; exit 2; }
	@test -n "$(filter $(CELL),$(CHAR_REUSE))" || { echo "make char-refresh: $(CELL) has no char {... reuse 1} in cells/$(CELL)/cell.tcl"; exit 2; }
	$(MAKE) $(B)/ext/$(CELL)/$(CELL).rc.spice
	@mkdir -p $(CHAR_DIR)/maxcap
	tclsh tcl/char/characterize.tcl -workers $(CHAR_WORKERS) -maxcap $(CELL) $(B)/ext/$(CELL)/$(CELL).rc.spice $(CHAR_DIR)/maxcap/$(CELL).tcl
	cp $(CHAR_DIR)/maxcap/$(CELL).tcl cells/$(CELL)/$(CELL)__maxcap.char.tcl
	@for k in $(CHAR_CORNERS); do mkdir -p $(CHAR_DIR)/$$k; \
	  echo "tclsh tcl/char/characterize.tcl -workers $(CHAR_WORKERS) $(CELL) $$k $(B)/ext/$(CELL)/$(CELL).rc.spice $(CHAR_DIR)/$$k/$(CELL).tcl $(CHAR_DIR)/maxcap/$(CELL).tcl"; \
	  tclsh tcl/char/characterize.tcl -workers $(CHAR_WORKERS) $(CELL) $$k $(B)/ext/$(CELL)/$(CELL).rc.spice $(CHAR_DIR)/$$k/$(CELL).tcl $(CHAR_DIR)/maxcap/$(CELL).tcl || exit $$?; \
	  cp $(CHAR_DIR)/$$k/$(CELL).tcl cells/$(CELL)/$(CELL)__$$k.char.tcl; done

# area comes from the LEF's SIZE, so the Liberty follows the layout
$(VIEWS_DIR)/zocarry__%.lib: $(foreach c,$(CELLS),$(CHAR_DIR)/%/$(c).tcl cells/$(c)/cell.tcl) $(VIEWS_DIR)/zocarry.lef tcl/char/liberty.tcl $(CHAR_COMMON)
	@mkdir -p $(@D)
	tclsh tcl/char/liberty.tcl $* $(VIEWS_DIR)/zocarry.lef $@ $(foreach c,$(CELLS),$(CHAR_DIR)/$*/$(c).tcl)

$(VIEWS_DIR)/zocarry.lef: $(foreach c,$(CELLS),$(B)/cells/$(c).mag) tcl/char/lef.tcl $(CHAR_COMMON) | kitcheck
	@mkdir -p $(@D)
	tclsh tcl/char/lef.tcl $@ $(foreach c,$(CELLS),$(B)/cells/$(c).mag)

$(VIEWS_DIR)/zocarry.v: $(foreach c,$(CELLS),cells/$(c)/model.v) tcl/char/verilog.tcl $(CHAR_COMMON)
	@mkdir -p $(@D)
	tclsh tcl/char/verilog.tcl models $@

$(VIEWS_DIR)/zocarry__timing.v: $(VIEWS_DIR)/zocarry__tt_025C_1v80.lib $(foreach c,$(CELLS),cells/$(c)/model.v) tcl/char/verilog.tcl tcl/liberty/liberty.tcl $(CHAR_COMMON)
	@mkdir -p $(@D)
	tclsh tcl/char/verilog.tcl timing $@ $<
