# cell_rise and cell_fall swapped in one arc.  RESULTS (the cell's arcsim file at the
# Liberty's corner) proves the swap can be seen: at every bench point the bench's
# worst-state rise and fall delays of the arc, and the Liberty's, must differ by more
# than 3x the bench limit (5 % or 2 ps), else exit 2: a check would pass vacuously.
set res [zck::arcsim_load $results]
if {[dict get $res cell] ne $cell} { zck::die "results are for [dict get $res cell], not $cell" }
set tg [timing [liberty::read $in] $cell $pin $related]
set pi 0
foreach pt [dict get $res points] {
    lassign $pt slew load
    lassign [zck::edge_spread $res [list $related $pin] $pi] bench_diff lim
    set lr [liberty::lookup_at [liberty::table [liberty::group $tg cell_rise]] $slew $load]
    set lf [liberty::lookup_at [liberty::table [liberty::group $tg cell_fall]] $slew $load]
    set lib_diff [expr {abs($lr - $lf)}]
    say [format "%s->%s @%g ns %g pF: rise and fall differ by %.5f ns in the bench (%.1fx the limit %.5f), %.5f ns in the Liberty (%.1fx)" \
        $related $pin $slew $load $bench_diff [expr {$bench_diff / $lim}] $lim $lib_diff [expr {$lib_diff / $lim}]]
    if {$bench_diff <= 3 * $lim || $lib_diff <= 3 * $lim} {
        zck::die "$cell $related->$pin: rise and fall differ by no more than 3x the limit at point $pi: a swap could not be seen"
    }
    incr pi
}
lib_swap_tables $in $out $cell $pin $related cell_rise cell_fall
