# cells/zocarry__mfa_odd_1/cell.tcl -- the cell as the views and benches need it (a Tcl
# dict, read as data by zc::cell, tcl/env.tcl): inputs in pin order; each output's
# Liberty function in hd's sum-of-products form; the footprint; and what the
# independent view bench re-simulates (bench/check/arcs.tcl says why these).
inputs {A B CIN}
outputs {
    COUT {(A&B) | (A&!CIN) | (B&!CIN)}
    SUM  {(!A&!B&!CIN) | (A&B&!CIN) | (A&!B&CIN) | (!A&B&CIN)}
}
footprint zocarry__mfa_odd
# char: reuse 1: the results are committed (cells/<cell>/<cell>__{maxcap,<corner>}.char.tcl)
# and copied while their sources hash is current, so that CI's 45 minutes on two cores
# hold the library's benches (make char-refresh CELL=<cell> regenerates them; tcl/char/reuse.tcl)
char {reuse 1}
# damage: as the even cell's (tests/suites/40_views.tcl)
damage {carry {CIN COUT} sum_when B&CIN quiet_when !B&CIN minmax_corner ss_100C_1v60}
bench {
    arcs {{A SUM} {CIN COUT}}
    minmax {CIN COUT cell_fall}
    points {{0.080 0.0042} {0.012 0.0007}}
    leakage {A 1 B 0 CIN 1}
}
