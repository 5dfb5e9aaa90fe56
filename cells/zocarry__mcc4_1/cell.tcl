# cells/zocarry__mcc4_1/cell.tcl -- the cell as the views and benches need it (a Tcl
# dict, read as data by zc::cell, tcl/env.tcl): inputs in pin order; each output's
# Liberty function in hd's sum-of-products form (true carries c1..c4 of
# c(i+1) = P(i) c(i) + G(i), c0 = !CI_N; the taps are inverted); the footprint; and what
# the independent view bench re-simulates (bench/check/arcs.tcl says why these).
# undefined: the input states no half adder gives (P = G = 1 in a bit); model.v makes the
# carries from that bit on x, characterization and the benches leave those states out.
inputs {CI_N P0 P1 P2 P3 G0 G1 G2 G3}
outputs {
    C1_N {!((P0&!CI_N) | G0)}
    C2_N {!((P1&P0&!CI_N) | (P1&G0) | G1)}
    C3_N {!((P2&P1&P0&!CI_N) | (P2&P1&G0) | (P2&G1) | G2)}
    CO   {(P3&P2&P1&P0&!CI_N) | (P3&P2&P1&G0) | (P3&P2&G1) | (P3&G2) | G3}
}
undefined {(P0&G0) | (P1&G1) | (P2&G2) | (P3&G3)}
footprint zocarry__mcc4
bench {
    arcs all
    minmax {CI_N C1_N cell_fall}
    points {{0.080 0.0042} {0.012 0.0007}}
    leakage {
        {CI_N 1 P0 1 P1 1 P2 1 P3 1 G0 0 G1 0 G2 0 G3 0}
        {CI_N 0 P0 1 P1 1 P2 1 P3 1 G0 0 G1 0 G2 0 G3 0}
        {CI_N 1 P0 0 P1 0 P2 0 P3 0 G0 0 G1 0 G2 0 G3 0}
        {CI_N 1 P0 0 P1 0 P2 0 P3 0 G0 1 G1 1 G2 1 G3 1}
    }
    engine runs
    search 0
    keep 0.5
    keep_max 2
    batch 60
    merge_caps 1
    energy_points {0}
    settle_band 0.02
    settle_ua 0.05
    retries 2
    solver klu
    coupling_floor 0.001
    maxstep {arc {10p 5p} energy 100p cap 100p}
    window {arc {tt_025C_1v80 1.2 ss_100C_1v60 2.0} energy {tt_025C_1v80 2.0 ss_100C_1v60 2.5} cap {tt_025C_1v80 2.0 ss_100C_1v60 2.0}}
}
