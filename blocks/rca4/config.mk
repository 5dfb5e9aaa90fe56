# rca4 -- OpenROAD-flow-scripts configuration (sky130hd platform).
# Run from a folder under the build folder, never inside $FLOW_HOME:
#   cd $ZC_BUILD/blocks/rca4 && make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>
# (mk/block.mk does this).
ZC_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ZC_BUILD ?= $(ZC_ROOT)/build
ZC_VIEWS ?= $(ZC_BUILD)/views

export DESIGN_NAME     = rca4
export DESIGN_NICKNAME = rca4
export PLATFORM        = sky130hd
export SDC_FILE        = $(ZC_ROOT)/blocks/rca4/constraint.sdc

export VERILOG_FILES   = $(ZC_ROOT)/blocks/rca4/rca4.v
ZC_BLOCK_CELLS         = zocarry__mfa_even_1 zocarry__mfa_odd_1
export ADDITIONAL_LEFS = $(ZC_VIEWS)/zocarry.lef
export ADDITIONAL_LIBS = $(ZC_VIEWS)/zocarry__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach c,$(ZC_BLOCK_CELLS),$(ZC_BUILD)/cells/$(c).gds)

# the adders are hand-instantiated: no ABC, nothing picks them on its own, nothing resizes them
export SYNTH_ARGS      = -noabc
export DONT_USE_CELLS += $(ZC_BLOCK_CELLS)
# masters whose instances get dont_touch (tcl/block/dont_touch.tcl); dont_touch
# instances get no power from global_connect, so the flag is off while the PDN is made
export DONT_TOUCH        = $(ZC_BLOCK_CELLS)
export PRE_FLOORPLAN_TCL = $(ZC_ROOT)/tcl/block/dont_touch_set.tcl
export PRE_PDN_TCL       = $(ZC_ROOT)/tcl/block/dont_touch_clear.tcl
export POST_PDN_TCL      = $(ZC_ROOT)/tcl/block/dont_touch_set.tcl

export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export OR_SEED           = 7
export NUM_CORES        ?= 2

export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60
