# mk/checks.mk -- gate 3 (extracted simulation vs the Verilog model) and gate 4 (the views
# tell the truth).  A .pass file is written only when its check is clean, so make re-runs
# a check until it passes and afterwards only when one of its inputs changes.
CK_DIR     := tcl/check
CK_COMMON  := $(CK_DIR)/common.tcl tcl/liberty/liberty.tcl tcl/env.tcl spec/corners.tcl spec/liberty.tcl
CK_CORNERS := tt_025C_1v80 ss_100C_1v60
CK_OUT     := $(B)/check
CK_VIEWS   := $(B)/views
CK_LIBS    := $(foreach k,$(CK_CORNERS),zocarry__$(k).lib)
CK_SIM     := $(foreach c,$(LAYOUTS),$(CK_OUT)/sim/$(c).pass)
CK_ARCSIM  := $(foreach c,$(CELLS),$(foreach k,$(CK_CORNERS),$(CK_OUT)/arcsim/$(c).$(k).tcl))
# the bench of every cell with a layout, those whose views are not built yet too (the
# section's results wait for its Liberty; `make test` reads the library's cells only)
CK_ARCSIM_ALL := $(foreach c,$(LAYOUTS),$(foreach k,$(CK_CORNERS),$(CK_OUT)/arcsim/$(c).$(k).tcl))
CK_GDS     := $(foreach c,$(CELLS),$(B)/cells/$(c).gds)

.PHONY: simcheck viewcheck arcsim arcsim-all

simcheck: $(CK_SIM) ## gate 3: ngspice on the R+C netlists (tt, ss) against the Verilog models run in Icarus
arcsim: $(CK_ARCSIM) ## gate 4 bench: independent re-simulation of the chosen arcs, pin caps, leakage per cell and corner
arcsim-all: $(CK_ARCSIM_ALL) ## the gate 4 bench of every cell with a layout (zc::drawn too)
viewcheck: $(CK_OUT)/views.pass ## gate 4: LEF/Liberty/specify equal the regenerated views, Liberty vs own bench, OpenSTA

# every test run reads the bench results: make them first
test: $(CK_ARCSIM)

define ck_sim_rule
$(CK_OUT)/sim/$(1).pass: $(B)/ext/$(1)/$(1).rc.spice cells/$(1)/model.v $(CK_DIR)/simcheck.tcl $(CK_COMMON)
	@mkdir -p $$(@D)
	ZC_RUN= tclsh $(CK_DIR)/simcheck.tcl $(1) | tee $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach c,$(LAYOUTS),$(eval $(call ck_sim_rule,$(c))))

define ck_arcsim_rule
$(CK_OUT)/arcsim/$(1).$(2).tcl: $(B)/ext/$(1)/$(1).rc.spice cells/$(1)/model.v cells/$(1)/cell.tcl bench/check/arcs.tcl $(CK_DIR)/arcsim.tcl $(CK_COMMON)
	@mkdir -p $$(@D)
	ZC_RUN= tclsh $(CK_DIR)/arcsim.tcl $(1) $(2) $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach c,$(LAYOUTS),$(foreach k,$(CK_CORNERS),$(eval $(call ck_arcsim_rule,$(c),$(k)))))

# gate 4: committed lib/ against the regenerated build/views/, then against the bench
$(CK_OUT)/views.pass: $(CK_VIEWS)/zocarry.lef lib/zocarry.lef $(CK_GDS) \
		$(foreach l,$(CK_LIBS),$(CK_VIEWS)/$(l) lib/$(l)) $(CK_VIEWS)/zocarry__timing.v lib/zocarry__timing.v \
		$(CK_ARCSIM) $(wildcard $(CK_DIR)/*.tcl $(CK_DIR)/*.py) bench/check/arcs.tcl $(CK_COMMON)
	@mkdir -p $(@D)
	@export ZC_RUN=; ( \
	tclsh $(CK_DIR)/lefcompare.tcl $(CK_VIEWS)/zocarry.lef lib/zocarry.lef && \
	$${PYTHON_EXE:-python3} $(CK_DIR)/lefpins.py lib/zocarry.lef $(CK_GDS) && \
	$(foreach l,$(CK_LIBS),tclsh $(CK_DIR)/libcompare.tcl $(CK_VIEWS)/$(l) lib/$(l) &&) \
	tclsh $(CK_DIR)/specifycheck.tcl lib/zocarry__timing.v lib/zocarry__tt_025C_1v80.lib && \
	$(foreach k,$(CK_CORNERS),tclsh $(CK_DIR)/arccheck.tcl lib/zocarry__$(k).lib $(foreach c,$(CELLS),$(CK_OUT)/arcsim/$(c).$(k).tcl) &&) \
	tclsh $(CK_DIR)/stacheck.tcl $(foreach k,$(CK_CORNERS),lib/zocarry__$(k).lib) \
	) | tee $@.tmp
	mv $@.tmp $@
