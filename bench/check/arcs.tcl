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
#   - the input pins for the capacitance bench (all) and one leakage state (or a list).
# The Manchester section (zocarry__mcc4_1: 9 inputs, 4 outputs) has `arcs all`: its 24
# arcs, each unate with one sense, over 466 side states the model defines (P = G = 1 in a
# bit is x in the model and never simulated).  Its cost settings (below, and its cell.tcl):
#   - search 0: every state at the first point (mid-table, where the min-for-max copy is
#     made: there the bench has the true worst and the true best state, so a table that
#     holds the best state's value instead of the worst is caught exactly as in the
#     mirror cells, CI_N -> C1_N cell_fall's states 5-8x the limit apart); at the second
#     point each arc runs only the states that came within half a limit of its worst at
#     the first, per delay and transition (at most keep_max, 2, of them per quantity), so
#     its worst there is the worst of the states that could be it (72 of 466 states; with
#     every state at both points, -full, their worst at the second point was within 0.015
#     limits of the true worst at tt and 0.027 at ss; within 1 limit and 4 per quantity,
#     107 states, within 0.001);
#   - engine runs (10 ps steps: delays within 0.4 ps and transitions 0.9 ps of 3 ps
#     steps; 5 ps at the fast point: within 0.7 ps of 2 ps steps; the meter's charge at
#     the solver's steps within 0.2 % of 3 ps steps): one instance per ngspice process,
#     one transient per edge, from the DC state before it (alter), the timing run stopped
#     once the output is past 80 % (the same values as to the end), the energy run and
#     the capacitance runs
#     in the solver's own steps with a charge meter (exact to the steps; a trapezoid over
#     coarse points is not), couplings under 0.001 fF grounded as the characterization
#     does, parallel capacitors merged (the same circuit); energy at the first point only
#     (arccheck holds it there), the window's supply charge less the DC leakage of the
#     state after the edge (an op after each energy run; the mirror cells' copies take
#     the current at the end of the window as leakage, which is the edge's own tail where
#     it has not settled).  The chain settles slowly at ss (3 uA of supply current 2 ns
#     after a CI_N edge, 1.8 uA into CI_N 3 ns after its ramp): energy windows 2 ns at tt
#     and 2.5 ns at ss, capacitance windows 2 ns, and every pair whose supply current is
#     more than 0.05 uA off that leakage at the end (input current, for a capacitance)
#     runs again twice as long, twice at most (about 400 edge pairs and 30-50
#     capacitance pairs).  Floating stack nodes drift for nanoseconds at ss: against
#     8 ns windows the energies moved by at most 0.37 (tt) and 0.39 (ss) of the
#     arccheck limit (kill/generate falls of 11-12 fJ drawn), the end-current estimate in
#     3-4 ns windows by 0.60: the Liberty's own window rule decides that part.
#   A wrong model (CO inverted) is refused: every G3 -> CO delay outside its window.
namespace eval zck {
    # every cell with a layout: its `bench` entry (cells/<cell>/cell.tcl)
    variable bench {}
    foreach c [zc::layouts] { dict set bench $c [dict get [zc::cell $c] bench] }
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
    # how the bench runs (tcl/check/arcsim.tcl); a cell's `bench` entry overrides any of
    # them.  window (ns from the input edge to the end of a copy's transient), maxstep,
    # solver and coupling_floor (fF: couplings below it between signal nets simulated as
    # capacitance to ground at both ends, 0 none) may be given per deck group (arc, cap)
    # and per corner; engine copies puts every copy of a deck side by side in one
    # transient, engine runs simulates one instance per deck, copy after copy (alter),
    # each from its own DC state (the same stimulus and measurements, no per-copy set-up:
    # a 66-transistor R+C netlist costs about 0.25 s and 45 MB per copy to set up, and a
    # time step of one instance alone about 1.5 ms, of an instance among 20 about 3.9
    # ms); cap_pins: the inputs whose capacitance is simulated (all, or a
    # list, for experiments); search "" runs every sensitising state at every point; batch 0 puts
    # every copy of a group in one deck; settle_band (of VDD) and settle_ua (uA of supply
    # current drift over the last 0.2 ns; of input current at the end of a capacitance
    # window) are the settling check at the end of every arc copy's window (retried
    # `retries` times at most with twice the window), "" none.  The mirror cells run
    # without it, so that their results stay those of their 2 ns windows: with it, one
    # copy of the odd cell at ss (A -> SUM rise, B & !CIN) still moves 0.12 uA at the end
    # and its rise_power comes out 2 % higher (0.0198 -> 0.0202 pJ) in 4 ns, inside the
    # energy tolerance (5 % of the supply energy of the edge).
    variable bench_defaults {
        engine copies
        cap_pins all
        search ""
        keep 1.0
        keep_max 1000
        batch 0
        window 2.0
        maxstep {arc 3p cap 20p}
        solver ""
        coupling_floor 0
        merge_caps 0
        energy_points all
        settle_band ""
        settle_ua ""
        retries 0
    }
}
