# cells/zocarry__mfa_even_1/cell.tcl -- the cell as the views and benches need it (a Tcl
# dict, read as data by zc::cell, tcl/env.tcl): inputs in pin order; each output's
# Liberty function in hd's sum-of-products form (characterization also finds the
# sensitising states and the unateness of every arc from it); the footprint; and what
# the independent view bench re-simulates (bench/check/arcs.tcl says why these).
inputs {A B CI}
outputs {
    COUT_N {!((A&B) | (A&CI) | (B&CI))}
    SUM    {(A&!B&!CI) | (!A&B&!CI) | (!A&!B&CI) | (A&B&CI)}
}
footprint zocarry__mfa_even
# char: reuse 1: the results are committed (cells/<cell>/<cell>__{maxcap,<corner>}.char.tcl)
# and copied while their sources hash is current, so that CI's 45 minutes on two cores
# hold the library's benches (make char-refresh CELL=<cell> regenerates them; tcl/char/reuse.tcl)
char {reuse 1}
# damage: the arcs of the damaged views (tests/suites/40_views.tcl): the carry arc, the
# SUM arc's conditional group in sum_when (the carry switches too) and quiet_when (it
# does not), min for max at the corner where the carry arc's states are over 3x the
# bench limit apart
damage {carry {CI COUT_N} sum_when B&!CI quiet_when !B&!CI minmax_corner tt_025C_1v80}
bench {
    arcs {{A SUM} {CI COUT_N}}
    minmax {CI COUT_N cell_fall}
    points {{0.080 0.0042} {0.012 0.0007}}
    leakage {A 1 B 0 CI 1}
}
