# gate 4.4 boundary case: in a copy of the Liberty, TABLE (cell_rise ...) of the arc
# RELATED -> PIN (with `when` set: its conditional group of that state) is set, around
# bench point POINT, to the bench's worst-state value (of that state) x FACTOR + ADD (ns).  NEED says which limit must govern there: rel (5 % > 2 ps) or abs
# (2 ps > 5 %).  TABLE auto: the smallest of the four delay/transition values at that point.
# TABLE rise_power / fall_power (NEED supply): the value is set to the bench's plus LIMITS
# times its limit (5 % of the supply energy of the edge); FACTOR and ADD are not used.
set res [zck::arcsim_load $results]
set arc [list $related $pin]
set side [expr {[info exists when] ? [zck::when_state $when] : ""}]
lassign [lindex [dict get $res points] $point] slew load
if {$table eq "auto"} {
    set table [lindex [lsort -real -index 1 [lmap t {cell_rise cell_fall rise_transition fall_transition} {
        list $t [zck::arc_ref $res $arc $t $point max $side] }]] 0 0]
}
set ref [zck::arc_ref $res $arc $table $point max $side]
if {$need eq "supply"} {
    set lim [zck::power_limit $res $arc $table $point]
    say [format "%s->%s %s: bench value %.6f pJ, limit %.6f pJ, target %+g limits" $related $pin $table $ref $lim $limits]
    lib_table_to $in $out [dict get $res cell] $pin $related $table $slew $load [expr {$ref + $limits * $lim}]
    return
}
if {$need eq "rel" && $zck::tol_rel * $ref <= $zck::tol_abs_ns} { zck::die "$table at point $point is $ref ns: 5 % of it does not exceed 2 ps" }
if {$need eq "abs" && $zck::tol_rel * $ref >= $zck::tol_abs_ns} { zck::die "$table at point $point is $ref ns: 5 % of it is not below 2 ps" }
say [format "%s->%s %s: bench value %.6f ns, target x %s %+g ns" $related $pin $table $ref $factor $add]
lib_table_to $in $out [dict get $res cell] $pin $related $table $slew $load [expr {$ref * $factor + $add}]
