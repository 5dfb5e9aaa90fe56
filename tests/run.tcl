# tests/run.tcl -- runs every check registered by tests/suites/*.tcl (tests/registry.tcl).
#   tclsh tests/run.tcl ?-j WORKERS? ?PATTERN ...?
# A check is a shell command with the exit code it must give:
#   pass 0 (clean), fault 1 (the check caught something), nokit 3 (kit refused).
# Each check runs in its own folder build/tests/<name> (ZC_RUN), so workers never
# share files.  Final checks (zt::final) run after all the others, with ZC_RESULTS
# naming a file of every result so far (a Tcl dict: name -> PASS or FAIL); they judge
# a whole run, so a run limited by PATTERNs leaves them out.
# The last line is "N passed, N failed".
source [file join [file dirname [info script]] .. tcl env.tcl]

set workers 1
set patterns {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-j"} { set workers [lindex $argv [incr i]] } else { lappend patterns $a }
}

source [file join $zc::root tests registry.tcl]

proc zt::select {tests patterns} {
    set todo {}
    foreach t $tests {
        if {[llength $patterns] == 0} { lappend todo $t; continue }
        foreach p $patterns { if {[string match $p [lindex $t 0]]} { lappend todo $t; break } }
    }
    return $todo
}
set todo [zt::select $zt::tests $patterns]
# final checks judge a whole run: they run only when every check does
set finals [expr {[llength $patterns] ? {} : $zt::finals}]

set ::running 0; set ::passed 0; set ::failed 0; set ::queue $todo
set ::total [expr {[llength $todo] + [llength $finals]}]
set ::results {}

proc zt::start {t} {
    lassign $t name expect cmd
    set run [file join $zc::build tests $name]
    file delete -force $run
    file mkdir $run
    set ::env(ZC_RUN) $run
    set ::started($name) [clock milliseconds]
    set fh [open [list | bash -c "cd '$zc::root' && ( $cmd ) > '$run/out.txt' 2>&1" 2>@1] r]
    fconfigure $fh -blocking 0
    fileevent $fh readable [list zt::done $fh $t $run]
    incr ::running
}

proc zt::done {fh t run} {
    if {![eof $fh]} { read $fh; return }
    lassign $t name expect cmd
    fconfigure $fh -blocking 1
    set code 0
    if {[catch {close $fh} err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code 2 }
    }
    set want [dict get $zt::codes $expect]
    # wall time is printed for information only: no check depends on it
    set secs [format %.1f [expr {([clock milliseconds] - $::started($name)) / 1000.0}]]
    dict set ::results $name [expr {$code == $want ? "PASS" : "FAIL"}]
    if {$code == $want} {
        incr ::passed
        puts "PASS  $name  (expect $expect, ${secs} s)"
    } else {
        incr ::failed
        puts "FAIL  $name  (exit $code, expected $want = $expect, ${secs} s); last lines of $run/out.txt:"
        set f [open $run/out.txt]; set lines [split [string trimright [read $f]] \n]; close $f
        foreach l [lrange $lines end-14 end] { puts "      | $l" }
    }
    flush stdout
    incr ::running -1
    zt::fill
}

proc zt::fill {} {
    while {$::running < $::workers && [llength $::queue] > 0} {
        set t [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
        zt::start $t
    }
    if {$::running == 0 && [llength $::queue] == 0} { set ::finished 1 }
}

puts "running $::total checks with $workers worker(s)"
foreach phase [list $todo $finals] {
    if {$phase eq $finals && [llength $finals]} {
        # the results of every check so far, for the final checks
        set rf [file join $zc::build tests results.tcl]
        file mkdir [file dirname $rf]
        set f [open $rf w]; puts $f $::results; close $f
        set ::env(ZC_RESULTS) $rf
    }
    set ::queue $phase
    unset -nocomplain ::finished
    if {[llength $phase] == 0} continue
    zt::fill
    if {![info exists ::finished]} { vwait ::finished }
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0 || $::total == 0 ? 1 : 0}]
