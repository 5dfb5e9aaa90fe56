# min for max: around the first bench point, the cell_rise of the bench's minmax arc (the
# SUM arc) holds the value of the BEST side-input state (the bench's fastest) instead of
# the worst one
set res [zck::arcsim_load $results]
set arc [dict get $res minmax]
lassign $arc related pin
lassign [lindex [dict get $res points] 0] slew load
set best [zck::arc_ref $res $arc cell_rise 0 min]
say [format "%s->%s best side state %s: %.6f ns (worst %.6f ns)" $related $pin [zck::arc_ref_state $res $arc cell_rise 0 min] \
    $best [zck::arc_ref $res $arc cell_rise 0 max]]
lib_table_to $in $out [dict get $res cell] $pin $related cell_rise $slew $load $best
