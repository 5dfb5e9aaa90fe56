# bench/check/arcs.tcl -- what the independent view bench (gate 4.4, 4.5) simulates.
# Chosen here, apart from the characterization: one non_unate SUM arc per cell (its
# worst and best side-input states differ by far more than the tolerance: the SUM edge
# that also flips the carry goes through the carry stage), two points inside the
# tables, off the grid (one mid-table, one fast/small where 2 ps governs), the input
# pins for the capacitance bench and one leakage state.
namespace eval zck {
    variable bench {
        zocarry__mfa_even_1 {
            arc {A SUM}
            points {{0.080 0.0042} {0.012 0.0007}}
            leakage {A 1 B 0 CI 1}
        }
        zocarry__mfa_odd_1 {
            arc {A SUM}
            points {{0.080 0.0042} {0.012 0.0007}}
            leakage {A 1 B 0 CIN 1}
        }
    }
    # conditions the Liberty files state for every table (characterization settings):
    # the output not being measured carries 3.4 fF
    variable side_load 0.0034
    # tolerance of the independent bench: 5 % or 2 ps, whichever is larger (delays,
    # transitions); 5 % for capacitance, internal energy and leakage
    variable tol_rel 0.05
    variable tol_abs_ns 0.002
}
