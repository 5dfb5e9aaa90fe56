# tcl/report/targets_check.tcl -- the report's targets (spec/targets.tcl) are the issue's.
#   tclsh tcl/report/targets_check.tcl ?-targets F? ?-spec F?
# Defaults: spec/targets.tcl and tests/cases/issue5_targets.tcl.  A spec file (one per
# issue, tests/cases/issueN_targets.tcl) defines one namespace with a dict `targets`; every
# value the issue states must be in the targets with the same value.  Exit 0 equal, 1 a
# difference, 2 error.
source [file join [file dirname [info script]] .. env.tcl]
array set opt [list -targets [file join $zc::root spec targets.tcl] -spec [file join $zc::root tests cases issue5_targets.tcl]]
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "usage: targets_check.tcl ?-targets F? ?-spec F?"; exit 2 }
    set opt($k) $v
}
foreach f [list $opt(-targets) $opt(-spec)] { if {![file readable $f]} { puts stderr "cannot read $f"; exit 2 } }
set before [namespace children ::]
if {[catch {source $opt(-targets); source $opt(-spec)} err]} { puts stderr "targets_check: $err"; exit 2 }
# the namespace the spec file made (the targets file fills zc, which exists before)
set ns [lmap n [namespace children ::] {expr {$n in $before || ![info exists ${n}::targets] ? [continue] : $n}}]
if {[llength $ns] != 1} { puts stderr "targets_check: $opt(-spec) defines [llength $ns] namespaces with targets, not one"; exit 2 }
set issue [set ${ns}::targets]
if {![dict size $issue]} { puts stderr "targets_check: $opt(-spec) states no target"; exit 2 }
set bad 0
dict for {k want} $issue {
    set got [expr {[dict exists $zc::targets $k] ? [dict get $zc::targets $k] : "(missing)"}]
    set same [expr {[string is double -strict $got] && $got == $want}]
    puts [format "%-4s %-20s %-10s issue: %s" [expr {$same ? "ok" : "DIFF"}] $k $got $want]
    if {!$same} { incr bad }
}
puts "targets: [dict size $issue] value(s) of [string trimleft $ns :] compared, $bad difference(s)"
exit [expr {$bad ? 1 : 0}]
