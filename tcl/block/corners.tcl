# tcl/block/corners.tcl -- time the routed block at every corner of spec/corners.tcl (OpenROAD).
#   ZC_OUT=DIR openroad -exit -no_init tcl/block/corners.tcl   (after tcl/block/rcx.tcl per corner)
# Paths of the worst setup and hold paths go to DIR/corners.rpt (default $flow/signoff).
# Each corner: the kit Liberty of that corner for kit cells, ours for ours, and the
# SPEF extracted with that corner's RC rules.  Setup and hold must be met at every
# corner, with no max-transition/fanout/capacitance violation.
# Exit 0 met, 1 a violation, 2 set-up error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]
zc::require_kit

set corners [dict keys $zc::corners]
set files [list $zb::results/6_final.odb $zb::results/6_final.sdc]
foreach c $corners {
    lappend files [zb::kit_lib $c] [file join $zb::signoff $zb::design.$c.spef]
    foreach cell $zb::our_cells { lappend files [zb::our_lib $c] }
}
zb::need {*}[lsort -unique $files]

if {[catch {
    define_corners {*}$corners
    foreach c $corners {
        read_liberty -corner $c [zb::kit_lib $c]
        if {[llength $zb::our_cells]} { read_liberty -corner $c [zb::our_lib $c] }
    }
    read_db $zb::results/6_final.odb
    read_sdc $zb::results/6_final.sdc
    foreach c $corners {
        read_spef -corner $c [file join $zb::signoff $zb::design.$c.spef]
    }
} err]} {
    puts stderr "error: loading the block failed: $err"
    exit $zc::EXIT_FAULT
}

# every cell of the block must be timed from a Liberty cell at every corner
# (taps and fill have no Liberty cell and no timing)
set lib_names {}
foreach lc [get_lib_cells */*] { lappend lib_names [get_name $lc] }
set unlinked {}
foreach inst [[ord::get_db_block] getInsts] {
    set m [[$inst getMaster] getName]
    if {$m ni $lib_names && ![string match *tapvpwrvgnd* $m] && ![string match *__fill_* $m]} {
        lappend unlinked $m
    }
}
if {[llength $unlinked]} {
    puts stderr "error: no Liberty cell for [lsort -unique $unlinked]"
    exit $zc::EXIT_FAULT
}

set out [file normalize [zb::env_or ZC_OUT $zb::signoff]]
file mkdir $out
set report [file join $out corners.rpt]
file delete $report
# any Tcl error from here on is a tool error (2), never a timing verdict
if {[catch {
    set faults 0
    puts [format "%-14s %-4s %12s %12s" corner rc "setup (ns)" "hold (ns)"]
    foreach c $corners {
        set scene [sta::find_scene $c]
        set row {}
        foreach mm {max min} {
            set slack [sta::worst_slack_scene $scene $mm]
            # no constrained path at all shows as an infinite slack: a set-up error
            if {$slack > 1e-3} {
                puts stderr "error: $c $mm: no constrained path"
                exit $zc::EXIT_FAULT
            }
            set ns [sta::format_time $slack 4]
            lappend row $ns
            if {$ns < 0} { incr faults; puts "VIOLATION $c [expr {$mm eq {max} ? {setup} : {hold}}] slack $ns ns" }
        }
        puts [format "%-14s %-4s %12s %12s" $c [dict get $zc::corners $c rc] {*}$row]
        report_checks -path_delay min_max -scenes [list $c] -format full_clock -digits 4 \
            -fields {slew capacitance} >> $report
    }
    # design-rule limits of the SDC (max transition, max fanout) and the Liberty (max capacitance).
    # report_check_types first: sta::max_fanout_violation_count crashes (signal 11) in this
    # OpenROAD unless the fanout check has been reported once.
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
    foreach {what count} [list max_transition [sta::max_slew_violation_count] \
                              max_fanout [sta::max_fanout_violation_count] \
                              max_capacitance [sta::max_capacitance_violation_count]] {
        puts "$what violations: $count"
        if {$count > 0} { incr faults }
    }
    puts "paths: $report"
} err]} {
    puts stderr "error: timing the block failed: $err"
    exit $zc::EXIT_FAULT
}
if {$faults} { puts "FAIL: timing not met at every corner"; exit 1 }
puts "PASS: setup and hold met at [join $corners {, }]"
exit 0
