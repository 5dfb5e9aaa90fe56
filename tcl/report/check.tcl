# tcl/report/check.tcl -- consistency checks of the carry report and UNMET.md.
#   tclsh tcl/report/check.tcl compare COMMITTED.md REGENERATED.md
#       every figure of the two reports agrees within the regeneration tolerance:
#       delays and slews 1 % or 1 ps, energies and loads 1 % or 0.05 fJ/fF, ratios
#       0.01, areas 0.001 um2, transistor counts and every text cell exactly; same rows.
#       (ngspice is deterministic here: a regeneration on this machine gives the same
#       digits; the tolerance only absorbs another build of the same tools.)
#   tclsh tcl/report/check.tcl unmet REPORT.md UNMET.md
#       evaluates the targets of spec/targets.tcl on the report's own tables (not on
#       the writer's code) and requires UNMET.md to list exactly the ones missed.
# Exit 0 consistent, 1 a difference, 2 set-up error.
# Sourced (not run) it only defines its procedures: damage.tcl takes col_tol from it.
source [file join [file dirname [info script]] lib.tcl]

# Tolerance of one column: {relative absolute}; an empty list means exact text.
proc col_tol {col} {
    switch -glob -- $col {
        *_ps { return {0.01 1.0} }
        *_fJ - *_fF { return {0.01 0.05} }
        ratio { return {0 0.01} }
        area_um2 { return {0 0.001} }
        width_um - height_um { return {0 0.005} }
        default { return {} }
    }
}

proc compare {a b} {
    set ta [zr::read_tables $a]; set tb [zr::read_tables $b]
    set bad 0; set n 0
    if {[lsort [dict keys $ta]] ne [lsort [dict keys $tb]]} {
        puts "FAIL tables differ: [dict keys $ta] vs [dict keys $tb]"; return 1
    }
    dict for {name rows} $ta {
        set other [dict get $tb $name]
        if {[llength $rows] != [llength $other]} {
            puts "FAIL table $name: [llength $rows] rows vs [llength $other]"; incr bad; continue
        }
        foreach ra $rows rb $other {
            if {[lsort [dict keys $ra]] ne [lsort [dict keys $rb]]} { puts "FAIL table $name: columns differ"; incr bad; break }
            set label [join [lrange [dict values $ra] 0 2] " "]
            dict for {col va} $ra {
                set vb [dict get $rb $col]
                incr n
                set tol [col_tol $col]
                if {$tol eq "" || ![string is double -strict $va] || ![string is double -strict $vb]} {
                    if {$va ne $vb} { puts "FAIL $name ($label) $col: '$va' vs '$vb'"; incr bad }
                    continue
                }
                lassign $tol rel abs
                set lim [expr {max($rel * abs($va), $abs)}]
                if {abs($va - $vb) > $lim + 1e-12} {
                    puts "FAIL $name ($label) $col: $va vs $vb (limit $lim)"; incr bad
                }
            }
        }
    }
    puts "compare: $n cells in [dict size $ta] tables, $bad difference(s)"
    return [expr {$bad ? 1 : 0}]
}

# Targets missed by the figures of REPORT: list of {figure corner cell}.
proc missed {report} {
    set t [zr::read_tables $report]
    set tg $zc::targets
    set corners [dict keys $zc::corners]
    set tt [lindex $corners 0]
    set out {}
    set ratio {}
    foreach r [dict get $t cell_ratio] { dict set ratio [dict get $r cell] [dict get $r corner] [dict get $r ratio] }
    foreach cell $zc::cells {
        foreach co $corners {
            set ok 0
            if {[dict exists $ratio $cell $co]} {
                set v [dict get $ratio $cell $co]
                set ok [expr {$v >= [dict get $tg ratio_min] && $v <= [dict get $tg ratio_max]}]
            }
            if {!$ok} { lappend out [list "carry rise/fall ratio" $co $cell] }
        }
    }
    set mean {}
    foreach r [dict get $t carry_delay] { dict set mean [dict get $r chain] [dict get $r corner] [dict get $r mean_ps] }
    foreach {ref key} {fa_1 delay_vs_fa1 fahcon_fahcin delay_vs_fahc_pair} {
        if {![dict exists $mean $ref $tt]} { error "$report has no $ref chain at $tt" }
        set ok 0
        if {[dict exists $mean zocarry $tt]} {
            set ok [expr {[dict get $mean zocarry $tt] < [dict get $tg $key] * [dict get $mean $ref $tt]}]
        }
        if {!$ok} { lappend out [list "mean per-bit carry delay" $tt "zocarry pair" $ref] }
    }
    set area {}
    foreach r [dict get $t cells] { dict set area [dict get $r cell] [dict get $r area_um2] }
    set fa [dict get $area sky130_fd_sc_hd__fa_1]
    foreach cell $zc::cells {
        set ok [expr {[dict exists $area $cell] && [dict get $area $cell] <= [dict get $tg area_vs_fa1] * $fa}]
        if {!$ok} { lappend out [list "cell area" all $cell] }
    }
    return $out
}

proc unmet {report unmetfile} {
    set want [missed $report]
    # UNMET.md: one table, columns figure target measured corner cell
    set f [open $unmetfile]; set text [read $f]; close $f
    set head ""; set got {}
    foreach l [split $text \n] {
        if {![string match |* $l]} continue
        set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {$head eq ""} { set head $cells; continue }
        if {[regexp {^[-: ]+$} [join $cells ""]]} continue
        set row {}
        foreach h $head c $cells { dict set row $h $c }
        lappend got $row
    }
    if {$head ne {figure target measured corner cell}} { puts "FAIL $unmetfile: header '$head'"; return 1 }
    set bad 0
    # the delay target appears once per reference: match on the reference named in the target text
    set used {}
    foreach w $want {
        lassign $w fig co cell ref
        set hit -1
        set i 0
        foreach r $got {
            if {$i ni $used && [dict get $r figure] eq $fig && [dict get $r corner] eq $co && [dict get $r cell] eq $cell
                && ($ref eq "" || [string first [expr {$ref eq "fa_1" ? "x fa_1" : "x fahcon_1/fahcin_1"}] [dict get $r target]] >= 0)} {
                set hit $i; break
            }
            incr i
        }
        if {$hit < 0} { puts "FAIL missed target not in $unmetfile: $fig, $co, $cell $ref"; incr bad } else { lappend used $hit; puts "ok   listed: $fig, $co, $cell $ref" }
    }
    set i 0
    foreach r $got {
        if {$i ni $used} { puts "FAIL $unmetfile lists a target the figures meet: [dict values $r]"; incr bad }
        incr i
    }
    puts "unmet: [llength $want] target(s) missed by $report, [llength $got] row(s) in $unmetfile, $bad difference(s)"
    return [expr {$bad ? 1 : 0}]
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return

set usage "usage: check.tcl compare A.md B.md | unmet REPORT.md UNMET.md"
if {[llength $argv] != 3} { zr::die 2 $usage }
lassign $argv mode a b
foreach f [list $a $b] { if {![file readable $f]} { zr::die 2 "cannot read $f" } }
switch -- $mode {
    compare { exit [compare $a $b] }
    unmet {
        if {[catch {unmet $a $b} code]} { zr::die 2 "check: $code" }
        exit $code
    }
    default { zr::die 2 $usage }
}
