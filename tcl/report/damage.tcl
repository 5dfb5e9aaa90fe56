# tcl/report/damage.tcl -- a damaged copy of a report (or of UNMET.md) for the tests.
#   tclsh tcl/report/damage.tcl IN OUT TABLE MATCH scale FACTOR COLUMN
#   tclsh tcl/report/damage.tcl IN OUT TABLE MATCH swap COLUMN_A COLUMN_B
#   tclsh tcl/report/damage.tcl IN OUT TABLE MATCH cross COLUMN
#       moves a ratio across its target: just above ratio_max (+0.001) if it meets
#       the target, to the middle of the range if it does not
#   tclsh tcl/report/damage.tcl IN OUT unmet drop|add
# TABLE is a "### TABLE" of the report, MATCH "col=value,col=value" picks the rows:
# scale and cross act on the first, swap on the one whose two values differ most.
# unmet drop removes the first row of UNMET.md; add appends a row of a met target.
# Exit 0 written (the copy differs), 2 nothing to damage.
source [file join [file dirname [info script]] lib.tcl]

lassign $argv in out table match op x y
set f [open $in]; set lines [split [read $f] \n]; close $f

if {$table eq "unmet"} {
    set rows [lsearch -all -regexp $lines {^\| (?!figure |---)}]
    if {$match eq "drop"} {
        if {![llength $rows]} { zr::die 2 "$in has no row to drop" }
        set lines [lreplace $lines [lindex $rows 0] [lindex $rows 0]]
    } else {
        set at [expr {[llength $rows] ? [lindex $rows end] + 1 : [lsearch -regexp $lines {^\|---}] + 1}]
        set lines [linsert $lines $at "| cell area | <= 20.0192 um2 (1.0 x fa_1) | 1.0000 um2 | all | sky130_fd_sc_hd__maj3_1 |"]
    }
} else {
    set want {}
    foreach kv [split $match ,] { lassign [split $kv =] k v; dict set want $k $v }
    # rows of TABLE that MATCH: {line-index cells}; the table's header
    set name ""; set head {}; set hits {}; set thead {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^###\s+(\S+)} $l -> name]} { set head {}; continue }
        if {$name ne $table || ![string match |* $l]} continue
        set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {$head eq ""} { set head $cells; set thead $cells; continue }
        if {[regexp {^[-: ]+$} [join $cells ""]]} continue
        set row {}
        foreach h $head c $cells { dict set row $h $c }
        set hit 1
        dict for {k v} $want { if {![dict exists $row $k] || [dict get $row $k] ne $v} { set hit 0 } }
        if {$hit} { lappend hits [list $i $cells] }
    }
    if {![llength $hits]} { zr::die 2 "no row $match in table $table of $in" }
    set head $thead
    # scale and cross: the first matching row; swap: the matching row whose two
    # values differ most (a swap of two equal values would damage nothing)
    lassign [lindex $hits 0] i cells
    if {$op eq "swap"} {
        set ia [lsearch -exact $head $x]; set ib [lsearch -exact $head $y]
        set best -1
        foreach h $hits {
            set c [lindex $h 1]
            set a [lindex $c $ia]; set b [lindex $c $ib]
            set d [expr {abs($a - $b) / max(abs($a), abs($b))}]
            if {$d > $best} { set best $d; lassign $h i cells }
        }
    }
    switch -- $op {
        scale {
            set ix [lsearch -exact $head $y]
            set v [lindex $cells $ix]
            # keep the number of decimals of the report
            set dec [expr {[string first . $v] < 0 ? 0 : [string length $v] - [string first . $v] - 1}]
            lset cells $ix [format %.${dec}f [expr {$v * $x}]]
            puts "damaged $table ([lrange $cells 0 3]) $y: $v -> [lindex $cells $ix]"
        }
        swap {
            set va [lindex $cells $ia]; set vb [lindex $cells $ib]
            lset cells $ia $vb; lset cells $ib $va
            puts "damaged $table ([lrange $cells 0 3]): $x $va <-> $y $vb"
        }
        cross {
            set ix [lsearch -exact $head $x]
            set v [lindex $cells $ix]
            set lo [dict get $zc::targets ratio_min]; set hi [dict get $zc::targets ratio_max]
            set nv [expr {$v >= $lo && $v <= $hi ? $hi + 0.001 : ($lo + $hi) / 2}]
            lset cells $ix [format %.3f $nv]
            puts "damaged $table ([lrange $cells 0 3]) $x: $v -> [lindex $cells $ix]"
        }
        default { zr::die 2 "unknown damage $op" }
    }
    lset lines $i "| [join $cells { | }] |"
}
set new [join $lines \n]
set f [open $in]; set old [read $f]; close $f
if {$new eq $old} { zr::die 2 "damage changed nothing" }
set f [open $out w]; puts -nonewline $f $new; close $f
