# gate 4.4 boundary case: the checked arc's TABLE (cell_rise ...) in a copy of the Liberty
# is set, around bench point POINT, to the bench's worst-state value x FACTOR + ADD (ns).
# NEED says which limit must govern there: rel (5 % > 2 ps) or abs (2 ps > 5 %).
# TABLE auto: the smallest of the four delay/transition values at that point.
set res [zck::arcsim_load $results]
lassign [dict get $res arc] related pin
lassign [lindex [dict get $res points] $point] slew load
if {$table eq "auto"} {
    set table [lindex [lsort -real -index 1 [lmap t {cell_rise cell_fall rise_transition fall_transition} {
        list $t [zck::arc_ref $res $t $point max] }]] 0 0]
}
set ref [zck::arc_ref $res $table $point max]
if {$need eq "rel" && 0.05 * $ref <= 0.002} { zck::die "$table at point $point is $ref ns: 5 % of it does not exceed 2 ps" }
if {$need eq "abs" && 0.05 * $ref >= 0.002} { zck::die "$table at point $point is $ref ns: 5 % of it is not below 2 ps" }
say [format "%s: bench value %.6f ns, target x %s %+g ns" $table $ref $factor $add]
lib_table_to $in $out [dict get $res cell] $pin $related $table $slew $load [expr {$ref * $factor + $add}]
