# tcl/report/damage.tcl -- a damaged copy of a report (or of UNMET.md) for the tests.
#   tclsh tcl/report/damage.tcl IN OUT TABLE MATCH scale FACTOR COLUMN
#   tclsh tcl/report/damage.tcl IN OUT TABLE MATCH swap COLUMN_A COLUMN_B
#   tclsh tcl/report/damage.tcl IN OUT TABLE MATCH target KIND SIDE
#       moves a figure onto (in) or just past (past) the limit of a target of
#       spec/targets.tcl, as printed: KIND pair_ratio or cell_ratio (TABLE
#       carry_delay or cell_ratio; SIDE hi_in, hi_past, lo_in, lo_past: the printed
#       ratio becomes the bound, or the bound + / - 0.001, by moving the rise delay),
#       delay_vs_fa1 or delay_vs_fahc_pair (TABLE carry_delay; mean_ps becomes the
#       largest 0.1 ps at or under the limit, or 0.1 ps more), area_vs_fa1 (TABLE
#       cells; area_um2 likewise on 0.0001 um2); the section's (issue 7): section_ratio
#       (TABLE section_carry, as pair_ratio), section_vs_fa1 and section_vs_fahc_pair
#       (TABLE section_carry, as delay_vs_*, against the four_bit row of the chain)
#   tclsh tcl/report/damage.tcl IN OUT unmet OP ?ARG?  (IN is UNMET.md)
#       drop TABLE ?PAT? the first row of TABLE (holding the text PAT) removed
#       notable TABLE    the table and its heading removed
#       measured ?PAT?   the first figure row's (holding PAT) measured: "0.999 = 1.0 / 1.0 ps"
#       add_figure ?ROW? a figure row of a met target (the kit's maj3_1 area, or ROW)
#       add_brief ITEM   a brief row for ITEM (a built cell)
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
# scale, target and limit act on the first, swap on the one whose two values differ most.
# unmet drop removes a row of UNMET.md; add appends a row of a met target.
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

# Line index of the first of ROWS (line indexes) that holds PATTERN (a literal; "":
# the first row).
proc unmet_row {lines rows pattern} {
    if {$pattern eq ""} { return [lindex $rows 0] }
    foreach i $rows { if {[string first $pattern [lindex $lines $i]] >= 0} { return $i } }
    zr::die 2 "no row holds '$pattern'"
}
if {$table eq "unmet"} {
    # line ranges of each table: heading line, rows
    set name ""; set heads {}; set rowsof {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^###\s+(\S+)} $l -> name]} { dict set heads $name $i; dict set rowsof $name {}; set hdr 1; continue }
        if {$name eq "" || ![string match |* $l]} continue
        if {$hdr || [string match |---* $l]} { set hdr 0; continue }
        dict lappend rowsof $name $i
    }
    switch -- $match {
        drop {
            if {![dict exists $rowsof $op] || ![llength [dict get $rowsof $op]]} { zr::die 2 "$in has no row in table $op to drop" }
            set i [unmet_row $lines [dict get $rowsof $op] $x]
            puts "dropped from $op: [lindex $lines $i]"
            set lines [lreplace $lines $i $i]
        }
        notable {
            if {![dict exists $heads $op]} { zr::die 2 "$in has no table $op" }
            set a [dict get $heads $op]
            set b [expr {[llength [dict get $rowsof $op]] ? [lindex [dict get $rowsof $op] end] : $a + 2}]
            set lines [lreplace $lines $a $b]
            puts "removed table $op (lines [expr {$a + 1}]-[expr {$b + 1}])"
        }
        measured {
            if {![llength [dict get $rowsof figures]]} { zr::die 2 "$in has no figure row" }
            set i [unmet_row $lines [dict get $rowsof figures] $op]
            set cells [lrange [split [lindex $lines $i] |] 1 end-1]
            lset cells end " 0.999 = 1.0 / 1.0 ps "
            lset lines $i "|[join $cells |]|"
            puts "measured changed: [lindex $lines $i]"
        }
        add_figure - add_brief {
            set t [expr {$match eq "add_figure" ? "figures" : "brief"}]
            set at [expr {[llength [dict get $rowsof $t]] ? [lindex [dict get $rowsof $t] end] + 1 : [dict get $heads $t] + 3}]
            set row [expr {$match eq "add_figure"
                ? ($op ne "" ? $op : "| cell area | sky130_fd_sc_hd__maj3_1 | all | - | <= 1.25 x fa_1 20.0192 um2 = 25.0240 um2 | 10.0096 um2 |")
                : "| cell | $op | a built cell listed as unbuilt | lvs.$op |"}]
            set lines [linsert $lines $at $row]
            puts "added to $t: $row"
        }
        default { zr::die 2 "unknown unmet damage $match" }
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
    # scale and target: the first matching row; swap: the matching row whose two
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
        target {
            set ix [lsearch -exact $head $y]
            set tg $zc::targets
            set kind $x; set side $y
            set t [zr::read_tables $in]
            switch -- $kind {
                pair_ratio - cell_ratio - section_ratio {
                    lassign [expr {$table in {carry_delay section_carry} ? {rise_ps fall_ps} : {out_rise_ps out_fall_ps}}] rc fc
                    set ir [lsearch -exact $head $rc]; set ifc [lsearch -exact $head $fc]; set iq [lsearch -exact $head ratio]
                    set bound [dict get $tg [expr {[string match hi* $side] ? "${kind}_max" : "${kind}_min"}]]
                    set want [switch -- $side { hi_in - lo_in {set bound} hi_past {expr {$bound + 0.001}} lo_past {expr {$bound - 0.001}} default {zr::die 2 "side $side"} }]
                    set want [format %.3f $want]
                    set fall [lindex $cells $ifc]
                    # the rise (0.1 ps steps) whose printed ratio is WANT
                    set rise [format %.1f [expr {$want * $fall}]]
                    foreach d {0 0.1 -0.1 0.2 -0.2} {
                        set r [format %.1f [expr {$rise + $d}]]
                        if {[format %.3f [expr {$r / $fall}]] eq $want} { set rise $r; break }
                    }
                    if {[format %.3f [expr {$rise / $fall}]] ne $want} { zr::die 2 "no rise gives the ratio $want over $fall" }
                    puts "damaged $table ([lrange $cells 0 3]): $rc [lindex $cells $ir] -> $rise, ratio [lindex $cells $iq] -> $want ($side of $kind)"
                    lset cells $ir $rise; lset cells $iq $want
                }
                delay_vs_fa1 - delay_vs_fahc_pair - section_vs_fa1 - section_vs_fahc_pair {
                    set ref [expr {$kind in {delay_vs_fa1 section_vs_fa1} ? "fa_1" : "fahcon_fahcin"}]
                    set co [lindex $cells [lsearch -exact $head corner]]
                    set refv ""
                    # the section's targets are against four bits of the kit chain
                    set reftable [expr {[string match section_* $kind] ? "four_bit" : "carry_delay"}]
                    foreach r [dict get $t $reftable] { if {[dict get $r chain] eq $ref && [dict get $r corner] eq $co} { set refv [dict get $r mean_ps] } }
                    if {$refv eq ""} { zr::die 2 "no $ref chain at $co" }
                    set lim [expr {[dict get $tg $kind] * $refv}]
                    set v [expr {floor($lim * 10 + 1e-9) / 10.0 + ($side eq "past" ? 0.1 : 0)}]
                    set im [lsearch -exact $head mean_ps]
                    puts "damaged $table ([lrange $cells 0 3]): mean_ps [lindex $cells $im] -> [format %.1f $v] ($side of the limit [format %.4f $lim] ps)"
                    lset cells $im [format %.1f $v]
                }
                area_vs_fa1 {
                    set fa ""
                    foreach r [dict get $t cells] { if {[dict get $r cell] eq "sky130_fd_sc_hd__fa_1"} { set fa [dict get $r area_um2] } }
                    set lim [expr {[dict get $tg $kind] * $fa}]
                    set v [expr {floor($lim * 1e4 + 1e-6) / 1e4 + ($side eq "past" ? 1e-4 : 0)}]
                    set ia [lsearch -exact $head area_um2]
                    puts "damaged $table ([lrange $cells 0 3]): area_um2 [lindex $cells $ia] -> [format %.4f $v] ($side of the limit [format %.6f $lim] um2)"
                    lset cells $ia [format %.4f $v]
                }
                default { zr::die 2 "unknown target kind $kind" }
            }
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
