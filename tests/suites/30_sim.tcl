# 30_sim -- gate 3: the extracted R+C netlist (build/ext/<cell>/<cell>.rc.spice, from
# `make extract`) simulated at tt and ss computes what the Verilog model, run in Icarus,
# says for every input vector the model defines and every single-input transition between
# them (sim.<cell>.exhaustive, every cell with a layout); damaged copies fail (they run at
# tt only unless a cell says otherwise: one corner is enough to show the fault).
# A cell may say what the run must report covering (cell.tcl `sim coverage`: the
# Manchester section, every vector a half adder can give and every single-input
# transition between them, 162 of 512: P = G = 1 is left undefined by its model).
foreach cell [zc::layouts] {
    set sim [expr {[dict exists [zc::cell $cell] sim] ? [dict get [zc::cell $cell] sim] : {}}]
    if {![dict exists $sim coverage]} {
        zt::check sim.$cell.exhaustive pass "tclsh tcl/check/simcheck.tcl $cell"
        continue
    }
    set cover [dict get $sim coverage]
    zt::check sim.$cell.exhaustive pass [format {
        tclsh tcl/check/simcheck.tcl %s > $ZC_RUN/out.log; rc=$?
        cat $ZC_RUN/out.log; [ $rc = 0 ] || exit $rc
        grep -q ': %s' $ZC_RUN/out.log || { echo "not every vector and transition: %s"; exit 2; }
    } $cell $cover $cover]
}
# an inner series node cut: one device terminal on a new floating node, at tt unless the
# cell names another corner (cell.tcl `sim cut_corner`, with the reason)
foreach cell $zc::cells {
    set sim [expr {[dict exists [zc::cell $cell] sim] ? [dict get [zc::cell $cell] sim] : {}}]
    set corner [expr {[dict exists $sim cut_corner] ? [dict get $sim cut_corner] : "tt_025C_1v80"}]
    zt::check sim.$cell.cut_node fault [string map [list CELL $cell CORNER $corner] {
        tclsh tcl/check/damage.tcl tests/cases/sim/cut_series_node.tcl build/ext/CELL/CELL.rc.spice $ZC_RUN/cut.spice cell CELL || exit 2
        tclsh tcl/check/simcheck.tcl -corners CORNER -netlist $ZC_RUN/cut.spice CELL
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
# a model that leaves states undefined (x: states the cell is not meant to see, as P = G = 1
# of a half adder's bit for a Manchester section): the sequence runs only through the
# states it defines, every directed edge between them (the even cell's model with A = B = 1
# undefined: 6 of 8 states, 7 edges, 14 transitions) ...
zt::check sim.dont_care_states pass {
    tclsh tests/cases/sim/model_dont_care.tcl cells/zocarry__mfa_even_1/model.v $ZC_RUN/model.v || exit 2
    tclsh tcl/check/simcheck.tcl -model $ZC_RUN/model.v -corners tt_025C_1v80 zocarry__mfa_even_1 > $ZC_RUN/out.log; rc=$?
    cat $ZC_RUN/out.log; [ $rc = 0 ] || exit $rc
    grep -q ': 6 of 8 input states defined by the model, 15 states in sequence, 14 single-input transitions' $ZC_RUN/out.log || exit 2
}
# ... and still catches a cut node on the states it drives (never on an undefined one)
zt::check sim.dont_care_states.cut_node fault {
    tclsh tests/cases/sim/model_dont_care.tcl cells/zocarry__mfa_even_1/model.v $ZC_RUN/model.v || exit 2
    tclsh tcl/check/damage.tcl tests/cases/sim/cut_series_node.tcl build/ext/zocarry__mfa_even_1/zocarry__mfa_even_1.rc.spice $ZC_RUN/cut.spice cell zocarry__mfa_even_1 || exit 2
    tclsh tcl/check/simcheck.tcl -model $ZC_RUN/model.v -netlist $ZC_RUN/cut.spice -corners tt_025C_1v80 zocarry__mfa_even_1 > $ZC_RUN/out.log; rc=$?
    cat $ZC_RUN/out.log; [ $rc = 1 ] || exit $rc
    grep -q ': 6 of 8 input states defined by the model' $ZC_RUN/out.log || exit 2
    grep -q '^FAULT: zocarry__mfa_even_1 tt_025C_1v80: .*to ABCI=' $ZC_RUN/out.log || exit 2
    ! grep -q '^FAULT: .*to ABCI=11' $ZC_RUN/out.log || { echo "an undefined state was driven"; exit 2; }
    exit 1
}

# ---- the Manchester section (issue 7)
# P and G of bit 1 swapped in a copy of the extracted netlist: caught on the carries bit 1
# decides (C2_N, C3_N, CO) and never on C1_N, which it does not
zt::check sim.zocarry__mcc4_1.swap_pg fault {
    tclsh tcl/check/damage.tcl tests/cases/sim/swap_inputs.tcl build/ext/zocarry__mcc4_1/zocarry__mcc4_1.rc.spice $ZC_RUN/swap.spice cell zocarry__mcc4_1 p1 P1 p2 G1 || exit 2
    tclsh tcl/check/simcheck.tcl -corners tt_025C_1v80 -netlist $ZC_RUN/swap.spice zocarry__mcc4_1 > $ZC_RUN/out.log; rc=$?
    grep -v '^FAULT' $ZC_RUN/out.log; [ $rc = 1 ] || exit $rc
    grep -q '^FAULT: zocarry__mcc4_1 .*: C2_N = ' $ZC_RUN/out.log || exit 2
    ! grep -q '^FAULT: zocarry__mcc4_1 .*: C1_N = ' $ZC_RUN/out.log || { echo "C1_N, which bit 1 does not decide, failed"; exit 2; }
    exit 1
}
