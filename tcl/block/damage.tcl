# tcl/block/damage.tcl -- damaged copies of the routed block that the gates must catch.
#   tclsh tcl/block/damage.tcl plant OUT.gds           met1 square 0.07 um from a net (both DRCs)
#   tclsh tcl/block/damage.tcl swap OUT.v ?INST P1 P2?  two nets exchanged at one instance (LVS)
# The sources are the flow's 6_final.gds and the powered netlist; the copies go where
# the caller says (a test's own folder).  Exit 0 written, 2 error.
source [file join [file dirname [info script]] common.tcl]
lassign $argv what out
if {$what eq "plant" && [llength $argv] == 2} {
    set gds $zb::results/6_final.gds
    zb::need $gds
    set python [zb::env_or PYTHON_EXE python3]
    if {[catch {exec $python [file join $zc::root python klayout block_plant.py] $gds $out $zb::design 2>@1} msg]} {
        puts stderr "error: $msg"; exit 2
    }
    puts $msg
    exit 0
}
if {$what eq "swap" && [llength $argv] in {2 5}} {
    # default: the A and CIN nets of the second adder (an odd bit), which the cell does not
    # treat alike (CIN enters inverted), so no pin permutation can hide the swap
    lassign [expr {[llength $argv] == 5 ? [lrange $argv 2 4] : {fa1 A CIN}}] inst pin1 pin2
    set in [file join $zb::signoff $zb::design.pwr.v]
    zb::need $in
    set text [zb::slurp $in]
    # the instance statement: "<master> <inst> ( ... );"
    set pattern "\[ \t\n\]\\S+\[ \t\]+[string map {\\ \\\\ \[ \\\[ \] \\\]} $inst]\[ \t\]*\\(\[^;\]*\\);"
    if {![regexp -indices $pattern $text range]} { puts stderr "error: no instance $inst in $in"; exit 2 }
    lassign $range s e
    set stmt [string range $text $s $e]
    foreach p [list $pin1 $pin2] {
        if {![regexp "\\.$p\\((\[^)\]*)\\)" $stmt -> net($p)]} { puts stderr "error: $inst has no pin $p"; exit 2 }
    }
    if {[string trim $net($pin1)] eq [string trim $net($pin2)]} { puts stderr "error: $pin1 and $pin2 share a net"; exit 2 }
    # swap through a placeholder so the second substitution does not see the first
    set stmt [regsub "\\.$pin1\\(\[^)\]*\\)" $stmt ".$pin1\(\u0001\)"]
    set stmt [regsub "\\.$pin2\\(\[^)\]*\\)" $stmt ".$pin2\(\u0002\)"]
    set stmt [string map [list \u0001 $net($pin2) \u0002 $net($pin1)] $stmt]
    set fh [open $out w]; puts -nonewline $fh [string replace $text $s $e $stmt]; close $fh
    puts "swapped at $inst: $pin1 now on '[string trim $net($pin2)]', $pin2 now on '[string trim $net($pin1)]'"
    exit 0
}
puts stderr "usage: damage.tcl plant OUT.gds | damage.tcl swap OUT.v ?INSTANCE PIN1 PIN2?"
exit 2
