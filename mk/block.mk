# mk/block.mk -- the routed block rca4 (issue 2) and the products its sign-off reads (gate 6).
#   make block       flow (OpenROAD-flow-scripts, sky130hd) + per-corner SPEF + powered netlist
#   make blockcheck  the block's gates and damaged copies (tests block.* and spec.*)
FLOW_HOME ?= /opt/orfs/flow
export NUM_CORES ?= 2
RCA4_DIR   := blocks/rca4
RCA4_FLOW  := $(B)/blocks/rca4
RCA4_RES   := $(RCA4_FLOW)/results/sky130hd/rca4/base
RCA4_SO    := $(RCA4_FLOW)/signoff
RCA4_CORNERS := tt_025C_1v80 ss_100C_1v60
RCA4_SRC   := $(RCA4_DIR)/config.mk $(RCA4_DIR)/constraint.sdc \
              $(RCA4_DIR)/rca4.v \
              tcl/block/dont_touch.tcl tcl/block/dont_touch_set.tcl tcl/block/dont_touch_clear.tcl
# our LEF, tt Liberty and cell GDS (made by the views and layout fragments)
RCA4_OURS  := $(B)/views/zocarry.lef $(B)/views/zocarry__tt_025C_1v80.lib \
              $(foreach c,$(CELLS),$(B)/cells/$(c).gds)
RCA4_SSLIB := $(B)/views/zocarry__ss_100C_1v60.lib
OPENROAD   := openroad -exit -no_init -no_splash

.PHONY: block blockcheck
block: $(RCA4_RES)/6_final.gds $(foreach c,$(RCA4_CORNERS),$(RCA4_SO)/rca4.$(c).spef) $(RCA4_SO)/rca4.pwr.v ## route rca4 with our cells; SPEF per corner and the powered netlist for sign-off

blockcheck: block ## the block's gates: router DRC, timing at both corners, Magic/KLayout DRC, LVS, issue-2 spec, damaged copies
	tclsh tests/run.tcl -j $(JOBS) 'spec.*' 'block.*'

# the whole flow from a clean folder (its own file dates do not see our config or hooks)
$(RCA4_RES)/6_final.gds $(RCA4_RES)/6_final.odb &: $(RCA4_SRC) $(RCA4_OURS) | kitcheck
	rm -rf $(RCA4_FLOW)/results $(RCA4_FLOW)/logs $(RCA4_FLOW)/reports $(RCA4_FLOW)/objects $(RCA4_SO)
	mkdir -p $(RCA4_FLOW)
	cd $(RCA4_FLOW) && start=$$(date +%s) && \
	  $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(RCA4_DIR)/config.mk \
	    ZC_BUILD=$(B) NUM_CORES=$(NUM_CORES) > flow.log 2>&1 || { tail -40 flow.log; exit 1; }; \
	  echo "rca4 flow: $$(( $$(date +%s) - start )) s with NUM_CORES=$(NUM_CORES) (log $(RCA4_FLOW)/flow.log)"

$(RCA4_SO)/rca4.%.spef: $(RCA4_RES)/6_final.odb tcl/block/rcx.tcl tcl/block/common.tcl spec/corners.tcl
	ZC_BLOCK_FLOW=$(RCA4_FLOW) ZC_CORNER=$* $(OPENROAD) tcl/block/rcx.tcl > $(RCA4_FLOW)/rcx.$*.log 2>&1 \
	  || { cat $(RCA4_FLOW)/rcx.$*.log; exit 1; }

$(RCA4_SO)/rca4.pwr.v: $(RCA4_RES)/6_final.odb tcl/block/powered_netlist.tcl tcl/block/common.tcl
	ZC_BLOCK_FLOW=$(RCA4_FLOW) $(OPENROAD) tcl/block/powered_netlist.tcl > $(RCA4_FLOW)/pwr.log 2>&1 \
	  || { cat $(RCA4_FLOW)/pwr.log; exit 1; }
