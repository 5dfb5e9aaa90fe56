# bench/check/arcs.tcl -- what the independent view bench (gate 4.4, 4.5) simulates.
# Chosen apart from the characterization, per cell in its cells/<cell>/cell.tcl
# (`bench`):
#   - arcs: the arcs re-simulated, each {related_pin pin}.  The SUM arc (its sense depends
#     on the side inputs: one conditional group per state, each checked in its own
#     state; the states differ by far more than the tolerance, the SUM edge that also
#     flips the carry going through the carry stage) and the carry arc (negative_unate,
#     the worst of two states; its rise and fall differ by 40-60 %, so a swapped edge
#     shows);
#   - minmax {IN OUT TABLE}: the unconditional arc and table on which the min-for-max
#     damaged copy is made (its recipe makes sure the worst and best side states differ by
#     more than 3x the limit: the carry arcs' states are 13-16 % apart at the first point,
#     2.7-3.1x the limit, the most of any unconditional arc of the pair);
#   - points: two points inside the tables, off the grid (one mid-table, one fast/small
#     where 2 ps governs), the same for every arc;
#   - the input pins for the capacitance bench (all) and one leakage state.
namespace eval zck {
    # every cell of the list: its `bench` entry (cells/<cell>/cell.tcl)
    variable bench {}
    foreach c $zc::cells { dict set bench $c [dict get [zc::cell $c] bench] }
    # conditions the Liberty files state for every table (characterization settings):
    # the output not being measured carries 3.4 fF
    variable side_load 0.0034
    # tolerance of the independent bench: 5 % or 2 ps, whichever is larger (delays,
    # transitions); 5 % for capacitance and leakage.  Internal energy is the supply energy
    # of the edge less 1/2 C V^2 of the loads, a difference that nears zero on an output's
    # falling edge (0.3 fJ of 12 fJ drawn), below what either bench resolves; it is held
    # to 5 % of the supply energy the edge draws, the quantity both benches measure.
    variable tol_rel 0.05
    variable tol_abs_ns 0.002
}
