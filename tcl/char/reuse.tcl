# tcl/char/reuse.tcl -- copy a cell's committed characterization results into the build.
#   tclsh tcl/char/reuse.tcl CELL COMMITTED OUT
# COMMITTED (cells/<cell>/<cell>__<corner|maxcap>.char.tcl) is copied to OUT when its
# `sources` entry equals zc::char::sources_hash CELL (the files its results depend on);
# otherwise one line says it is stale and which command refreshes it.
# Exit: 0 copied, 1 stale, 2 set-up error.
source [file join [file dirname [file normalize [info script]]] charlib.tcl]

proc zc::char::reuse_main {argv} {
    lassign $argv cell committed out
    if {[llength $argv] != 3} { error "usage: tclsh tcl/char/reuse.tcl CELL COMMITTED OUT" }
    set res [read_results $committed]
    if {![dict exists $res cell] || [dict get $res cell] ne $cell} { error "$committed holds no results of $cell" }
    set now [sources_hash $cell]
    set was none
    if {[dict exists $res sources]} { set was [dict get $res sources] }
    if {$was ne $now} {
        puts stderr "char: committed results $committed are stale (sources $was, now $now): refresh them with make char-refresh CELL=$cell CHAR_WORKERS=N"
        exit 1
    }
    file mkdir [file dirname $out]
    file copy -force $committed $out.tmp
    file rename -force $out.tmp $out
    puts "char: $cell reuses $committed (sources $now) -> $out"
}

if {[catch {zc::char::reuse_main $argv} err]} {
    puts stderr "reuse: $err"
    exit 2
}
exit 0
