# min for max: around the first bench point, the table of the bench's minmax arc (an
# unconditional arc over two or more side states, bench/check/arcs.tcl) holds the value
# of the BEST side-input state (the bench's fastest) instead of the worst one (exit 2
# unless the two are more than 3x the bench limit apart, or unless the bench ran every
# state there: its search point)
set res [zck::arcsim_load $results]
if {[zck::full_point $res] != 0} { zck::die "the bench ran every state at point [zck::full_point $res], not at the first point" }
lassign [dict get $res minmax] related pin table
set arc [list $related $pin]
lassign [lindex [dict get $res points] 0] slew load
set best [zck::arc_ref $res $arc $table 0 min]
set worst [zck::arc_ref $res $arc $table 0 max]
# the damage must be plainly visible to the bench: worst and best more than 3x its limit apart
if {$worst - $best <= 3 * [zck::delay_limit $worst]} {
    zck::die [format "%s->%s %s: worst and best side states differ by %.1fx the limit, not more than 3x: min-for-max could not be seen" \
        $related $pin $table [expr {($worst - $best) / [zck::delay_limit $worst]}]]
}
say [format "%s->%s %s best side state %s: %.6f ns (worst %.6f ns)" $related $pin $table [zck::arc_ref_state $res $arc $table 0 min] \
    $best [zck::arc_ref $res $arc $table 0 max]]
lib_table_to $in $out [dict get $res cell] $pin $related $table $slew $load $best
