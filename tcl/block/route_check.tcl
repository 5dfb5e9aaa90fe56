# tcl/block/route_check.tcl -- the routed block from the flow's own reports.
#   tclsh tcl/block/route_check.tcl
# Router DRC violations (the detailed router's report and its last count in the log)
# must be zero, and the hand-instantiated adders must still be there with the masters
# rca4.v gives them (nothing resized or removed them).
# Exit 0 clean, 1 fault, 2 missing products, 3 nokit.
source [file join [file dirname [info script]] common.tcl]
zc::require_kit
set rpt [file join $zb::reports 5_route_drc.rpt]
set log [file join $zb::flow logs sky130hd $zb::design base 5_2_route.log]
set netlist [file join $zb::results 6_final.v]
set source [file join $zc::root blocks rca4 rca4.v]
zb::need $rpt $log $netlist $source
set faults 0

set report_count [regexp -all -line {^\s*violation type:} [zb::slurp $rpt]]
set counts [regexp -all -inline {Number of violations = (\d+)} [zb::slurp $log]]
set log_count [expr {[llength $counts] ? [lindex $counts end] : -1}]
puts "router drc: $report_count violations in [file tail $rpt], last count in the log $log_count"
if {$log_count < 0} { puts stderr "error: no violation count in $log"; exit $zc::EXIT_FAULT }
if {$report_count > 0 || $log_count > 0} { incr faults }

# instance -> master for the adders, in the source and in the routed netlist
proc adders {text} {
    set found {}
    foreach {- master inst} [regexp -all -inline -line {^\s*(\S+)\s+(fa\d)\s*\(} $text] { dict set found $inst $master }
    return $found
}
set want [adders [zb::slurp $source]]
set got [adders [zb::slurp $netlist]]
dict for {inst master} $want {
    set have [expr {[dict exists $got $inst] ? [dict get $got $inst] : "missing"}]
    puts [format "  %-4s %-22s %s" $inst $master [expr {$have eq $master ? "kept" : "now $have"}]]
    if {$have ne $master} { incr faults }
}
if {[dict size $want] != 4} { puts stderr "error: [dict size $want] adders in $source"; exit $zc::EXIT_FAULT }
if {$faults} { puts "FAIL: routed block"; exit 1 }
puts "PASS: zero router DRC violations, all [dict size $want] adders kept"
exit 0
