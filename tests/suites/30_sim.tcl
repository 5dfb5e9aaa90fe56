# 30_sim -- gate 3: the extracted R+C netlist (build/ext/<cell>/<cell>.rc.spice, from
# `make extract`) simulated at tt and ss computes what the Verilog model, run in Icarus,
# says for every input vector and every single-input transition; damaged copies fail
# (they run at tt only: one corner is enough to show the fault).
foreach cell $zc::cells {
    zt::check sim.$cell pass "tclsh tcl/check/simcheck.tcl $cell"
    # an inner series node cut: one device terminal on a new floating node
    zt::check sim.$cell.cut_node fault [string map [list CELL $cell] {
        tclsh tcl/check/damage.tcl tests/cases/sim/cut_series_node.tcl build/ext/CELL/CELL.rc.spice $ZC_RUN/cut.spice cell CELL || exit 2
        tclsh tcl/check/simcheck.tcl -corners tt_025C_1v80 -netlist $ZC_RUN/cut.spice CELL
    }]
}
# two pins swapped where that changes the function: A and CIN of the odd cell (CIN is
# inverted inside, A is not), and the two outputs SUM and COUT
zt::check sim.zocarry__mfa_odd_1.swap_a_cin fault {
    tclsh tcl/check/damage.tcl tests/cases/sim/swap_inputs.tcl build/ext/zocarry__mfa_odd_1/zocarry__mfa_odd_1.rc.spice $ZC_RUN/swap.spice cell zocarry__mfa_odd_1 p1 A p2 CIN || exit 2
    tclsh tcl/check/simcheck.tcl -corners tt_025C_1v80 -netlist $ZC_RUN/swap.spice zocarry__mfa_odd_1
}
zt::check sim.zocarry__mfa_odd_1.swap_sum_cout fault {
    tclsh tcl/check/damage.tcl tests/cases/sim/swap_inputs.tcl build/ext/zocarry__mfa_odd_1/zocarry__mfa_odd_1.rc.spice $ZC_RUN/swap.spice cell zocarry__mfa_odd_1 p1 SUM p2 COUT || exit 2
    tclsh tcl/check/simcheck.tcl -corners tt_025C_1v80 -netlist $ZC_RUN/swap.spice zocarry__mfa_odd_1
}
