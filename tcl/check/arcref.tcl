# tcl/check/arcref.tcl -- reference values from an arcsim.tcl results file (gate 4.4/4.5):
# what the Liberty must hold according to the independent bench.
#   zck::arcsim_load FILE                    the results dict
#   zck::arc_sense RES                       positive_unate | negative_unate | non_unate
#   zck::arc_ref RES TABLE POINT ?which?     TABLE cell_rise|cell_fall|rise_transition|
#       fall_transition|rise_power|fall_power at point index POINT; which = max (the worst
#       side-input state, what the Liberty must hold) or min (the best one).  Transitions
#       are those of the state that gives the worst (or best) delay of the same edge;
#       energies are the max over the states where no other output switches (if any).
#   zck::cap_ref RES PIN KIND                rise_capacitance|fall_capacitance|capacitance:
#       the largest charge over the side states (capacitance = mean of rise and fall)

proc zck::arcsim_load {file} {
    set d [string trim [zck::read_file $file]]
    if {![dict exists $d arcs]} { zck::die "$file is not an arcsim results file" }
    return $d
}

proc zck::arc_sense {res} {
    set s [lsort -unique [lmap a [dict get $res arcs] { dict get $a sense }]]
    if {[llength $s] > 1} { return non_unate }
    return [lindex $s 0]_unate
}

proc zck::arc_runs {res point} {
    lmap a [dict get $res arcs] { if {[dict get $a point] != $point} continue; set a }
}

proc zck::arc_ref {res table point {which max}} {
    set runs [zck::arc_runs $res $point]
    if {![llength $runs]} { zck::die "no arc runs at point $point" }
    switch -- $table {
        cell_rise - cell_fall { set by $table; set take $table }
        rise_transition { set by cell_rise; set take $table }
        fall_transition { set by cell_fall; set take $table }
        rise_power - fall_power {
            set quiet [lmap a $runs { if {[llength [dict get $a others]]} continue; set a }]
            if {[llength $quiet]} { set runs $quiet }
            set by $table; set take $table
        }
        default { zck::die "unknown table $table" }
    }
    set order [lsort -real -index 0 [lmap a $runs { list [dict get $a $by] $a }]]
    set pick [lindex [expr {$which eq "max" ? [lindex $order end] : [lindex $order 0]}] 1]
    return [dict get $pick $take]
}

# the side state (as a when-like string) behind a reference value, for the printout
proc zck::arc_ref_state {res table point {which max}} {
    set by [dict get {cell_rise cell_rise cell_fall cell_fall rise_transition cell_rise fall_transition cell_fall rise_power rise_power fall_power fall_power} $table]
    set runs [zck::arc_runs $res $point]
    if {[string match *power $table]} {
        set quiet [lmap a $runs { if {[llength [dict get $a others]]} continue; set a }]
        if {[llength $quiet]} { set runs $quiet }
    }
    set order [lsort -real -index 0 [lmap a $runs { list [dict get $a $by] $a }]]
    set pick [lindex [expr {$which eq "max" ? [lindex $order end] : [lindex $order 0]}] 1]
    set terms {}
    dict for {p v} [dict get $pick side] { lappend terms [expr {$v ? $p : "!$p"}] }
    return [join $terms &]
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
