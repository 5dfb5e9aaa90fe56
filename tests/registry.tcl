# tests/registry.tcl -- the registry of checks: zt::check and zt::final, then every
# suite (tests/suites/*.tcl, in name order).  Sourced by tests/run.tcl, which runs
# them, and by the unmet list (tcl/report/brief.tcl), which reads which gates exist.
# Needs tcl/env.tcl sourced first.
namespace eval zt {
    variable tests {}
    variable finals {}
    variable codes {pass 0 fault 1 nokit 3}
}

# zt::check NAME EXPECT COMMAND -- register one check (COMMAND runs in bash from the repo root)
proc zt::check {name expect cmd} {
    variable tests; variable finals; variable codes
    if {![dict exists $codes $expect]} { error "check $name: expect must be one of [dict keys $codes]" }
    foreach t [concat $tests $finals] { if {[lindex $t 0] eq $name} { error "check $name registered twice" } }
    lappend tests [list $name $expect $cmd]
}
# zt::final NAME EXPECT COMMAND -- a check that runs after every other one and reads
# their results from the file named by $ZC_RESULTS
proc zt::final {name expect cmd} {
    zt::check $name $expect $cmd
    variable tests; variable finals
    lappend finals [lindex $tests end]
    set tests [lrange $tests 0 end-1]
}
# names of every registered check, final ones included
proc zt::names {} {
    lmap t [concat $zt::tests $zt::finals] { lindex $t 0 }
}

foreach f [lsort [glob -nocomplain [file join $zc::root tests suites *.tcl]]] { source $f }
