# tcl/check/arcref.tcl -- reference values from an arcsim.tcl results file (gate 4.4/4.5):
# what the Liberty must hold according to the independent bench.
#   zck::arcsim_load FILE                    the results dict
#   zck::arc_list RES                        the simulated arcs, each {related_pin pin}
#   zck::arc_sense RES ARC                   positive_unate | negative_unate | non_unate
#   zck::arc_ref RES ARC TABLE POINT ?which? ?SIDE? TABLE cell_rise|cell_fall|rise_transition|
#       fall_transition|rise_power|fall_power of ARC at point index POINT; which = max (the
#       worst side-input state, what the Liberty must hold) or min (the best one), over
#       every state that sensitises the arc or only SIDE (a conditional arc's state).
#       Every quantity is the worst (best) over the states on its own, as the Liberty
#       holds it; energies are the max over the states where no other output switches
#       (if any).
#   zck::delay_limit REF                     the tolerance on a delay or transition REF (ns)
#   zck::edge_spread RES ARC POINT           {|cell_rise - cell_fall| limit}: the bench's
#       worst-state rise and fall delays of ARC differ by that much; limit is the larger
#       of the two values' tolerances
#   zck::full_point RES                      the point at which every sensitising state ran
#       (min, the best state, is only the best there; elsewhere the bench ran the states it
#       found near the worst: arcsim.tcl `search`)
#   zck::leakages RES                        the leakage states, each a dict {state power}
#   zck::cap_ref RES PIN KIND                rise_capacitance|fall_capacitance|capacitance:
#       the largest charge over the side states (capacitance = mean of rise and fall)
# Needs common.tcl; the tolerances come from the bench set-up.
source [file join $zc::root bench check arcs.tcl]

proc zck::arcsim_load {file} {
    set d [string trim [zck::read_file $file]]
    if {![dict exists $d runs] || ![dict exists $d arcs]} { zck::die "$file is not an arcsim results file of this version (make arcsim)" }
    return $d
}

proc zck::arc_list {res} { dict get $res arcs }

# the runs of ARC at point index POINT ("" every point), in side state SIDE (a dict
# pin -> 0/1; "" every state that sensitises the arc)
proc zck::arc_runs {res arc point {side ""}} {
    if {$arc ni [dict get $res arcs]} { zck::die "arc $arc was not simulated (bench: [dict get $res arcs])" }
    lmap a [dict get $res runs] {
        if {[dict get $a arc] ne $arc || ($point ne "" && [dict get $a point] != $point)} continue
        if {$side ne "" && ![zck::same_state [dict get $a side] $side]} continue
        set a
    }
}
proc zck::same_state {a b} {
    expr {[lsort -stride 2 -index 0 $a] eq [lsort -stride 2 -index 0 $b]}
}
# the side states that sensitise ARC, each {state sense}: those of the point at which the
# bench ran every state (its search point, bench/check/arcs.tcl; without one, every point)
proc zck::arc_states {res arc} {
    set out {}
    foreach a [zck::arc_runs $res $arc [zck::full_point $res]] { lappend out [list [dict get $a side] [dict get $a sense]] }
    return $out
}
# the index of a point at which the bench simulated every sensitising state of every arc
proc zck::full_point {res} {
    set s [expr {[dict exists $res settings search] ? [dict get $res settings search] : ""}]
    expr {$s eq "" ? 0 : $s}
}
# the leakage states of the results, each {state power}
proc zck::leakages {res} {
    if {[dict exists $res leakages]} { return [dict get $res leakages] }
    list [dict get $res leakage]
}

proc zck::arc_sense {res arc {side ""}} {
    set s [lsort -unique [lmap a [zck::arc_runs $res $arc "" $side] { dict get $a sense }]]
    if {[llength $s] > 1} { return non_unate }
    return [lindex $s 0]_unate
}

# the run behind a reference value: worst (max) or best (min) side state
proc zck::arc_pick {res arc table point which {side ""}} {
    set runs [zck::arc_runs $res $arc $point $side]
    if {![llength $runs]} { zck::die "no runs of arc $arc at point $point" }
    switch -- $table {
        cell_rise - cell_fall - rise_transition - fall_transition { set by $table }
        rise_power - fall_power {
            set quiet [lmap a $runs { if {[llength [dict get $a others]]} continue; set a }]
            if {[llength $quiet]} { set runs $quiet }
            set by $table
        }
        default { zck::die "unknown table $table" }
    }
    set runs [lmap a $runs { if {![dict exists $a $by]} continue; set a }]
    if {![llength $runs]} { zck::die "no $table of arc $arc at point $point in the bench (it simulates energy at [dict get $res settings energy_points] only)" }
    set order [lsort -real -index 0 [lmap a $runs { list [dict get $a $by] $a }]]
    return [lindex [expr {$which eq "max" ? [lindex $order end] : [lindex $order 0]}] 1]
}

proc zck::arc_ref {res arc table point {which max} {side ""}} {
    dict get [zck::arc_pick $res $arc $table $point $which $side] $table
}

# the side state (as a when-like string) behind a reference value, for the printout
proc zck::arc_ref_state {res arc table point {which max} {side ""}} {
    set terms {}
    dict for {p v} [dict get [zck::arc_pick $res $arc $table $point $which $side] side] { lappend terms [expr {$v ? $p : "!$p"}] }
    return [join $terms &]
}

# internal energy (rise_power | fall_power) of the worst run at POINT: its limit is 5 % of
# the supply energy that run's edge draws (bench/check/arcs.tcl says why)
proc zck::power_limit {res arc table point} {
    set run [zck::arc_pick $res $arc $table $point max]
    set supply [string map {_power _supply} $table]
    if {![dict exists $run $supply]} { zck::die "bench results without $supply: make arcsim" }
    expr {$zck::tol_rel * abs([dict get $run $supply])}
}

proc zck::delay_limit {ref} {
    expr {max($zck::tol_rel * abs($ref), $zck::tol_abs_ns)}
}

proc zck::edge_spread {res arc point {side ""}} {
    set r [zck::arc_ref $res $arc cell_rise $point max $side]
    set f [zck::arc_ref $res $arc cell_fall $point max $side]
    list [expr {abs($r - $f)}] [expr {max([zck::delay_limit $r], [zck::delay_limit $f])}]
}

proc zck::cap_ref {res pin kind} {
    set runs [lmap c [dict get $res caps] { if {[dict get $c pin] ne $pin} continue; set c }]
    if {![llength $runs]} { zck::die "no capacitance runs for pin $pin" }
    if {$kind eq "capacitance"} {
        return [expr {([zck::cap_ref $res $pin rise_capacitance] + [zck::cap_ref $res $pin fall_capacitance]) / 2.0}]
    }
    return [tcl::mathfunc::max {*}[lmap c $runs { dict get $c $kind }]]
}

# a "when" string -> dict pin -> 0/1 (only plain conjunctions of literals)
proc zck::when_state {when} {
    set d [dict create]
    foreach t [split [string map {" " ""} $when] &] {
        if {[string index $t 0] eq "!"} { dict set d [string range $t 1 end] 0 } else { dict set d $t 1 }
    }
    return $d
}
