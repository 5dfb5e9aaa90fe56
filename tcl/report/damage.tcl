# tcl/report/damage.tcl -- a damaged copy of a report (or of UNMET.md) for the tests.
#   tclsh tcl/report/damage.tcl IN OUT TABLE MATCH scale FACTOR COLUMN
#   tclsh tcl/report/damage.tcl IN OUT TABLE MATCH swap COLUMN_A COLUMN_B
#   tclsh tcl/report/damage.tcl IN OUT TABLE MATCH cross COLUMN
#       moves a ratio across its target: just above ratio_max (+0.001) if it meets
#       the target, to the middle of the range if it does not
#   tclsh tcl/report/damage.tcl IN OUT unmet drop|add
#   tclsh tcl/report/damage.tcl IN OUT TABLE MATCH limit GATE SIDE COLUMN ?XCLOG LABEL?
#       moves one figure just past (SIDE up|down) or just inside (inup|indown) the
#       tolerance of a gate, from a reference value:
#       GATE xc:KEY:KIND  the cross-check, tolerance KEY of zr::xc_tol (lib.tcl);
#                         reference: the check value of the line LABEL (a regexp) of
#                         the cross-check log XCLOG of IN, else the figure itself
#       GATE cmp:KIND     check.tcl compare, col_tol of COLUMN; reference: the figure
#       KIND rel|abs names the part of the tolerance that must govern at the reference
#       (exit 2 if the other one does).  The move is the limit plus (past) or minus
#       (inside) a margin: 0.1 % of the reference for a relative limit (x(1 +- (tol +
#       0.1 %))), 5 % of the floor for an absolute one; then rounded to the report's
#       decimals away from the reference (past) or toward it (inside), and verified
#       against the gate's own test, allowing for the %.4g of XCLOG's check value.
# TABLE is a "### TABLE" of the report, MATCH "col=value,col=value" picks the rows:
# scale and cross act on the first, swap on the one whose two values differ most.
# unmet drop removes the first row of UNMET.md; add appends a row of a met target.
# Exit 0 written (the copy differs), 2 nothing to damage.
source [file join [file dirname [info script]] lib.tcl]

lassign $argv in out table match op x y z xclog label

# Decimals of a figure as printed.
proc decimals {v} { expr {[string first . $v] < 0 ? 0 : [string length $v] - [string first . $v] - 1} }

# The check value of the line LABEL (regexp) of cross-check log LOG, whose reported
# value must be FIG (the log is of the report being damaged).
proc xc_check_value {log label fig} {
    set f [open $log]; set lines [split [read $f] \n]; close $f
    set found {}
    foreach l $lines {
        if {[regexp "^(?:ok  |FAIL) (?:$label): report (\\S+) \[^,\]*, check (\\S+) " $l -> rep chk]} { lappend found [list $rep $chk $l] }
    }
    if {[llength $found] != 1} { zr::die 2 "$log: [llength $found] lines match '$label', not one" }
    lassign [lindex $found 0] rep chk line
    if {$rep ne $fig} { zr::die 2 "$log is not of this report: it has $rep for '$label', the report $fig" }
    return $chk
}

# New text of figure V (column COL) for GATE and SIDE (see the head of this file):
# {new-value description}.
proc move_to_limit {gate side col v log label} {
    if {![string is double -strict $v]} { zr::die 2 "$col: '$v' is not a number" }
    set g [split $gate :]
    switch -- [lindex $g 0] {
        xc {
            lassign $g - key kind
            if {![dict exists $zr::xc_tol $key]} { zr::die 2 "no cross-check tolerance $key (have [dict keys $zr::xc_tol])" }
            lassign [dict get $zr::xc_tol $key] rel abs
            # the floors are SI, the figures in the column's unit
            set unit [expr {[string match *_ps $col] ? 1e-12 : ([string match *_fF $col] || [string match *_fJ $col] ? 1e-15 : 1.0)}]
            set abs [expr {$abs / $unit}]
            set slack 0.0
            if {$log ne ""} {
                set ref [xc_check_value $log $label $v]
                # the log prints the check value with %.4g: half a unit of its 4th digit
                set unc [expr {$ref == 0 ? 0 : 0.5 * pow(10, floor(log10(abs($ref))) - 3)}]
                set refwhat "check value $ref of the cross-check"
            } else {
                set ref $v; set unc 0.0
                set refwhat "the figure itself"
            }
        }
        cmp {
            set kind [lindex $g 1]
            if {![llength [info procs col_tol]]} { source [file join $zr::here check.tcl] }
            set tol [col_tol $col]
            if {$tol eq ""} { zr::die 2 "check.tcl compare has no tolerance for $col (exact text)" }
            lassign $tol rel abs
            # compare fails when |a - b| > limit + 1e-12
            set slack 1e-12
            set ref $v; set unc 0.0
            set refwhat "the committed figure"
        }
        default { zr::die 2 "unknown gate $gate" }
    }
    if {$side ni {up down inup indown}} { zr::die 2 "side must be up, down, inup or indown" }
    set rpart [expr {$rel * abs($ref)}]
    switch -- $kind {
        rel {
            if {$rpart <= $abs} { zr::die 2 "$col at $ref: the absolute floor $abs governs, not the relative $rel" }
            set margin [expr {0.001 * abs($ref)}]
        }
        abs {
            if {$abs <= 0 || $abs < $rpart} { zr::die 2 "$col at $ref: the relative limit $rel governs, not an absolute floor ($abs)" }
            set margin [expr {0.05 * $abs}]
        }
        default { zr::die 2 "kind must be rel or abs: $gate" }
    }
    set lim [expr {max($rpart, $abs)}]
    set dir [expr {$side in {up inup} ? 1 : -1}]
    set past [expr {$side in {up down}}]
    set target [expr {$ref + $dir * ($past ? $lim + $margin : $lim - $margin)}]
    set q [expr {pow(10, [decimals $v])}]
    # away from the reference when past, toward it when inside
    set away [expr {$past ? $dir : -$dir}]
    set nv [format %.[decimals $v]f [expr {($away > 0 ? ceil($target * $q) : floor($target * $q)) / $q}]]
    # the gate's own test, with the reference's uncertainty on the unfavourable side
    set dev [expr {abs($nv - $ref)}]
    set lu [expr {$unc * (1 + $rel)}]
    if {$past && !($dev - $lu > $lim + $slack)} { zr::die 2 "$col: $nv is not surely past the limit $lim around $ref" }
    if {!$past && !($dev + $lu <= $lim)} { zr::die 2 "$col: $nv is not surely inside the limit $lim around $ref" }
    set what [expr {$kind eq "rel" ? [format "relative %g %%" [expr {100 * $rel}]] : "floor $abs"}]
    set msg [format "%s %s: limit %.6g (%s) around %s, moved %+.6g = %+.3f %% of it" \
        [expr {$past ? "just past" : "just inside"}] [lindex $g 0] $lim $what $refwhat \
        [expr {$nv - $ref}] [expr {100.0 * ($nv - $ref) / abs($ref)}]]
    return [list $nv $msg]
}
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
        limit {
            if {[llength $hits] != 1} { zr::die 2 "limit: $match picks [llength $hits] rows of $table, not one" }
            set ix [lsearch -exact $head $z]
            if {$ix < 0} { zr::die 2 "no column $z in table $table" }
            set v [lindex $cells $ix]
            lassign [move_to_limit $x $y $z $v $xclog $label] nv msg
            lset cells $ix $nv
            puts "damaged $table ([lrange $cells 0 3]) $z: $v -> $nv ($msg)"
        }
        default { zr::die 2 "unknown damage $op" }
    }
    lset lines $i "| [join $cells { | }] |"
}
set new [join $lines \n]
set f [open $in]; set old [read $f]; close $f
if {$new eq $old} { zr::die 2 "damage changed nothing" }
set f [open $out w]; puts -nonewline $f $new; close $f
