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
# pins: CI_N's own max_transition.  CI_N drives the propagating chain through the open
# transmission gates and its ramp passes on to the taps: at ss_100C_1v60 (all P = 1,
# G = 0, extracted R+C) C3_N's transition at 0.02 pF is 1.32 / 1.39 / 1.45 / 1.63 /
# 1.84 / 2.06 ns at a CI_N slew of 0.5 / 0.651 / 0.75 / 1.0 / 1.25 / 1.5 ns (C2_N at
# 0.05 pF: 1.39 / 1.45 / 1.50 / 1.66 / 1.86 / 2.07 ns), while P0 at hd's largest slew
# (1.5 ns) already gives C3_N 1.50 ns at 0.02 pF and C2_N 1.73 ns at 0.05 pF.  Up to
# 0.75 ns CI_N therefore does not limit the taps' max_capacitance more than the other
# inputs do at 1.5 ns; at 1.0 ns it would.  In the 16-bit adder CI_N is driven by the
# previous section's CO buffer (0.17-0.47 ns at ss up to 0.05 pF) or a bypass mux.
pins {CI_N {max_transition 0.75}}
# char: this cell's characterization settings over zc::char::settings (recorded in the
# results) and reuse 1: its results are committed (cells/<cell>/<cell>__*.char.tcl,
# hours of ngspice on the R+C netlist) and copied while their sources hash is current
# (make char-refresh CELL=zocarry__mcc4_1 CHAR_WORKERS=N regenerates them).
#   preselect 1: the tables from the states worst at the two extreme table points
#   (466 cases); batch_points 25: fixed batches of 25 points per ngspice process, so
#   that workers run them in parallel with results independent of their number;
#   compact_states 1: the tables' states as indices into one state list;
#   settle_per_arc 1: each arc's windows allow the settling of its own cases (the
#   slowest, CI_N's, need about 4 ns at ss; most arcs far less).
#   probe_settle_ns 6.0: at ss the supply current of CI_N cases stays above
#   settle_current_ua for up to 3.8 ns after the edge (2.0 ns windows failed the settle
#   probe).
#   The step policy is the default: a relaxed fast_fixed_ns measured against four times
#   the steps (steps_per_edge 28) at tt on G3->CO, CI_N->CO, G0->C1_N and CI_N->C3_N
#   (slews 0.01 / 0.1224 / 1.5 ns, loads 0.5-8 fF) missed the standard (0.3 % delays,
#   1 % transitions): 0.03 ns 0.90 % / 1.69 %, 0.045 ns 1.17 % / 3.01 %, 0.06 ns
#   1.31 % / 4.15 %, all on G0->C1_N's fast falling tap (0.015 ns: 0.71 % / 1.51 % in
#   that run, whose assumed slope of 20 ns/pF gave larger steps than the runs' own).
char {preselect 1 batch_points 25 compact_states 1 settle_per_arc 1 probe_settle_ns 6.0 reuse 1}
# sim: what the extracted simulation must cover (tests/suites/30_sim.tcl): every vector a
# half adder gives (each bit kill, propagate or generate, CI_N 0 and 1) and every single-
# input transition between them; cut_corner: the corner of the cut-node damage (its first
# series node is the inner node of one of bit 0's three kill stacks: the other two still
# hold every 1 at 1.726 V at tt, 1.768 V intact, while at ss a kill at bit 0 with bits 1-3
# propagating leaves C3_N at 1.383 V, under the 1.44 V band)
sim {
    coverage {162 of 512 input states defined by the model, 1027 states in sequence, 1026 single-input transitions}
    cut_corner ss_100C_1v60
}
# damage: the arcs of the damaged views (tests/suites/40_views.tcl): halved and
# sense-flipped on the block carry arc; rise/fall swapped on G0 -> C1_N, whose fall (G0
# rises: the generate nFETs) and rise (the kill stack of two hvt pFETs) differ most; min
# for max on the bench's minmax arc, at the corner given
damage {carry {CI_N CO} swap {G0 C1_N} minmax_corner tt_025C_1v80}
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
