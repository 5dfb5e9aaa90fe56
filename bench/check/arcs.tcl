# bench/check/arcs.tcl -- what the independent view bench (gate 4.4, 4.5) simulates.
# Chosen here, apart from the characterization, per cell:
#   - arcs: the arcs re-simulated, each {related_pin pin}.  The non_unate SUM arc (its
#     worst and best side-input states differ by far more than the tolerance: the SUM
#     edge that also flips the carry goes through the carry stage) and the carry arc
#     (negative_unate; its rise and fall differ by 40-60 %, so a swapped edge shows,
#     which it does not on the SUM arc, where they differ by ~2.5 %);
#   - minmax: the arc on which a min-for-max table must be visible (arccheck.tcl makes
#     sure its worst and best side states differ by more than 3x the limit);
#   - points: two points inside the tables, off the grid (one mid-table, one fast/small
#     where 2 ps governs), the same for every arc;
#   - the input pins for the capacitance bench (all) and one leakage state.
namespace eval zck {
    variable bench {
        zocarry__mfa_even_1 {
            arcs {{A SUM} {CI COUT_N}}
            minmax {A SUM}
            points {{0.080 0.0042} {0.012 0.0007}}
            leakage {A 1 B 0 CI 1}
        }
        zocarry__mfa_odd_1 {
            arcs {{A SUM} {CIN COUT}}
            minmax {A SUM}
            points {{0.080 0.0042} {0.012 0.0007}}
            leakage {A 1 B 0 CIN 1}
        }
    }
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
