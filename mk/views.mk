# mk/views.mk -- characterization and the library views (LEF, Liberty, Verilog).
#   make char    ngspice tables of every cell at every corner: build/char/<corner>/<cell>.tcl
#   make views   build/views/{zocarry.lef, zocarry__<corner>.lib, zocarry.v, zocarry__timing.v}
#   make lib     copy build/views/* to lib/ (the committed copies)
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

CHAR_RESULTS := $(foreach k,$(CHAR_CORNERS),$(foreach c,$(CELLS),$(CHAR_DIR)/$(k)/$(c).tcl))
VIEWS_LIBS   := $(foreach k,$(CHAR_CORNERS),$(VIEWS_DIR)/zocarry__$(k).lib)
VIEWS_ALL    := $(VIEWS_DIR)/zocarry.lef $(VIEWS_LIBS) $(VIEWS_DIR)/zocarry.v $(VIEWS_DIR)/zocarry__timing.v

.PHONY: char views lib

char: $(CHAR_RESULTS) ## characterize every cell at every corner (ngspice, one thread per run; use -j 2)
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
$(foreach c,$(CELLS),$(eval $(call maxcap_rule,$(c))))

define char_rule
$(CHAR_DIR)/$(1)/$(2).tcl: $(call char_netlist,$(2)) cells/$(2)/cell.tcl $(CHAR_DIR)/maxcap/$(2).tcl tcl/char/characterize.tcl $(CHAR_COMMON) | kitcheck
	@mkdir -p $$(@D)
	tclsh tcl/char/characterize.tcl $(2) $(1) $$< $$@ $(CHAR_DIR)/maxcap/$(2).tcl
endef
$(foreach k,$(CHAR_CORNERS),$(foreach c,$(CELLS),$(eval $(call char_rule,$(k),$(c)))))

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
