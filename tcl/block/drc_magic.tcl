# tcl/block/drc_magic.tcl -- Magic full DRC of a merged block GDS (gate 6).
#   tclsh tcl/block/drc_magic.tcl ?GDS? ?OUTDIR?
# Defaults: the flow's 6_final.gds, $flow/signoff/magic_drc.  Counts every box of
# "drc listall why" over the top cell (style drc(full)); zero is required.
# Exit 0 clean, 1 violations, 2 tool error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]
zc::require_kit
lassign $argv gds out
if {$gds eq ""} { set gds $zb::results/6_final.gds }
if {$out eq ""} { set out [file join $zb::signoff magic_drc] }
zb::need $gds
set gds [file normalize $gds]; set out [file normalize $out]
file mkdir $out
set ::env(ZC_GDS) $gds; set ::env(ZC_TOP) $zb::design; set ::env(ZC_OUT) $out
set body [file join $zc::root tcl block magic_drc_body.tcl]
set t0 [clock milliseconds]
set err [zb::magic $out $body]
if {$err ne ""} {
    puts stderr "error: magic failed ($err), see $out/magic.log"
    exit $zc::EXIT_FAULT
}
set log [zb::slurp $out/magic.log]
if {![regexp {magic-drc-count (\d+)} $log -> n]} {
    puts stderr "error: no DRC count from Magic, see $out/magic.log"
    exit $zc::EXIT_FAULT
}
puts "magic drc: [file tail $gds] top $zb::design: $n error boxes ([expr {([clock milliseconds] - $t0) / 1000.0}] s)"
if {$n > 0} {
    set rules {}
    foreach line [split [string trim [zb::slurp $out/magic_drc.txt]] \n] { dict incr rules [lindex [split $line \t] 0] }
    dict for {r c} $rules { puts "  $c x $r" }
    puts "FAIL: Magic DRC"
    exit 1
}
puts "PASS: Magic DRC clean"
exit 0
