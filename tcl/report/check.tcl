# tcl/report/check.tcl -- consistency checks of the carry report and UNMET.md.
#   tclsh tcl/report/check.tcl compare COMMITTED.md REGENERATED.md
#       every figure of the two reports agrees within the regeneration tolerance:
#       delays and slews 1 % or 1 ps, energies and loads 1 % or 0.05 fJ/fF, ratios
#       0.01, areas 0.001 um2, transistor counts and every text cell exactly; same
#       tables (at least one), same rows.
#       (ngspice is deterministic here: a regeneration on this machine gives the same
#       digits; the tolerance only absorbs another build of the same tools.)
#   tclsh tcl/report/check.tcl unmet REPORT.md UNMET.md ?RESULTS.tcl?
#       recomputes every row UNMET.md must hold and compares them row by row, cell by
#       cell: the figure targets of spec/targets.tcl evaluated on the report's own
#       printed tables (not on the writer's code), each `measured` and `target` text
#       rebuilt from those figures; and the items of spec/brief.tcl not built
#       (tcl/report/brief.tcl; with RESULTS, a run's results, an item is built only
#       when every check of its gates passed in that run).  Fails on a missing table,
#       a missing, extra or duplicate row, and any changed value.
#   tclsh tcl/report/check.tcl targets REPORT.md
#       prints every target's verdict ("met" or "NOT MET") on the report's figures.
# Exit 0 consistent, 1 a difference, 2 set-up error.
# Sourced (not run) it only defines its procedures: damage.tcl takes col_tol from it.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] brief.tcl]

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
    if {![dict size $ta] || ![dict size $tb]} {
        puts "FAIL no table: $a has [dict size $ta], $b has [dict size $tb] (a report has ### tables)"; return 1
    }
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
    if {$n == 0} { puts "FAIL $a and $b: no table holds a row"; incr bad }
    puts "compare: $n cells in [dict size $ta] tables, $bad difference(s)"
    return [expr {$bad ? 1 : 0}]
}

# ---- the targets, evaluated on the report's printed tables ---------------------
# Every target of spec/targets.tcl: list of {figure cell corner state target measured met}.
proc targets_of {report} {
    set t [zr::read_tables $report]
    foreach name {carry_delay cell_ratio cells} {
        if {![dict exists $t $name] || ![llength [dict get $t $name]]} { error "$report has no table $name (or it is empty)" }
    }
    set tg $zc::targets
    set corners [dict keys $zc::corners]
    set tt [lindex $corners 0]
    set out {}
    # printed rise over printed fall, as the report defines its ratios
    proc ratio_text {row rcol fcol} {
        set r [dict get $row $rcol]; set f [dict get $row $fcol]
        list [format %.3f [expr {$r / $f}]] "[format %.3f [expr {$r / $f}]] = $r / $f ps"
    }
    set chain {}
    foreach r [dict get $t carry_delay] { dict set chain [dict get $r chain] [dict get $r corner] $r }
    set lo [dict get $tg pair_ratio_min]; set hi [dict get $tg pair_ratio_max]
    foreach co $corners {
        set row [list "carry rise/fall over an even+odd pair" "zocarry pair" $co worst "$lo .. $hi"]
        if {![dict exists $chain zocarry $co]} { lappend out [concat $row [list "not measured" 0]]; continue }
        lassign [ratio_text [dict get $chain zocarry $co] rise_ps fall_ps] v text
        lappend out [concat $row [list $text [expr {$v >= $lo && $v <= $hi}]]]
    }
    set cr {}
    foreach r [dict get $t cell_ratio] { dict set cr [dict get $r cell] [dict get $r corner] [dict get $r state] $r }
    set lo [dict get $tg cell_ratio_min]; set hi [dict get $tg cell_ratio_max]
    foreach cell [zr::mirror_cells] {
        foreach co $corners {
            foreach st [dict keys $zr::states] {
                set row [list "carry output rise/fall" $cell $co $st "$lo .. $hi"]
                if {![dict exists $cr $cell $co $st]} { lappend out [concat $row [list "not measured" 0]]; continue }
                lassign [ratio_text [dict get $cr $cell $co $st] out_rise_ps out_fall_ps] v text
                lappend out [concat $row [list $text [expr {$v >= $lo && $v <= $hi}]]]
            }
        }
    }
    foreach {ref key label} {fa_1 delay_vs_fa1 fa_1 fahcon_fahcin delay_vs_fahc_pair fahcon_1/fahcin_1} {
        if {![dict exists $chain $ref $tt]} { error "$report has no $ref chain at $tt" }
        set refv [dict get $chain $ref $tt mean_ps]
        set f [dict get $tg $key]
        set lim [expr {$f * $refv}]
        set row [list "settled mean per-bit carry delay vs $label" "zocarry pair" $tt worst \
            [format "<= %s x %s %s ps = %.1f ps" $f $label $refv $lim]]
        if {![dict exists $chain zocarry $tt]} { lappend out [concat $row [list "not measured" 0]]; continue }
        set v [dict get $chain zocarry $tt mean_ps]
        lappend out [concat $row [list "$v ps" [expr {$v <= $lim}]]]
    }
    # the Manchester section (issue 7): its mean at tt against four bits of two kit
    # chains (the four_bit table), its rise/fall at every corner
    foreach name {section_carry four_bit} {
        if {![dict exists $t $name] || ![llength [dict get $t $name]]} { error "$report has no table $name (or it is empty)" }
    }
    set sec [zr::section_cell]
    set secrow {}
    foreach r [dict get $t section_carry] { dict set secrow [dict get $r corner] $r }
    set four {}
    foreach r [dict get $t four_bit] { dict set four [dict get $r chain] [dict get $r corner] $r }
    foreach {ref key label} {fa_1 section_vs_fa1 "4 fa_1 stages" fahcon_fahcin section_vs_fahc_pair "4 fahcon_1/fahcin_1 stages"} {
        if {![dict exists $four $ref $tt]} { error "$report has no four_bit row of $ref at $tt" }
        set refv [dict get $four $ref $tt mean_ps]
        set f [dict get $tg $key]
        set lim [expr {$f * $refv}]
        set row [list "section carry-in to carry-out mean vs $label" $sec $tt P1111 \
            [format "<= %s x %s %s ps = %.1f ps" $f $label $refv $lim]]
        if {![dict exists $secrow $tt]} { lappend out [concat $row [list "not measured" 0]]; continue }
        set v [dict get $secrow $tt mean_ps]
        lappend out [concat $row [list "$v ps" [expr {$v <= $lim}]]]
    }
    set lo [dict get $tg section_ratio_min]; set hi [dict get $tg section_ratio_max]
    foreach co $corners {
        set row [list "section carry-in to carry-out rise/fall" $sec $co P1111 "$lo .. $hi"]
        if {![dict exists $secrow $co]} { lappend out [concat $row [list "not measured" 0]]; continue }
        lassign [ratio_text [dict get $secrow $co] rise_ps fall_ps] v text
        lappend out [concat $row [list $text [expr {$v >= $lo && $v <= $hi}]]]
    }
    set area {}
    foreach r [dict get $t cells] { dict set area [dict get $r cell] [dict get $r area_um2] }
    if {![dict exists $area sky130_fd_sc_hd__fa_1]} { error "$report has no area of fa_1" }
    set fa [dict get $area sky130_fd_sc_hd__fa_1]
    set f [dict get $tg area_vs_fa1]
    foreach cell [zr::mirror_cells] {
        set lim [expr {$f * $fa}]
        set row [list "cell area" $cell all - [format "<= %s x fa_1 %s um2 = %.4f um2" $f $fa $lim]]
        if {![dict exists $area $cell]} { lappend out [concat $row [list "not measured" 0]]; continue }
        set v [dict get $area $cell]
        lappend out [concat $row [list "$v um2" [expr {$v <= $lim + 1e-9}]]]
    }
    return $out
}

# The ratio columns of the report are its printed rise over its printed fall; the
# four_bit table is 4 x the printed carry_delay figures of each chain and, for the
# section, its section_carry row as printed.
proc ratio_columns {report} {
    set t [zr::read_tables $report]
    set bad 0
    foreach {name rcol fcol keys} {carry_delay rise_ps fall_ps {chain corner} cell_ratio out_rise_ps out_fall_ps {cell corner state}
                                   section_carry rise_ps fall_ps {corner} section_g0 rise_ps fall_ps {corner}
                                   four_bit rise_ps fall_ps {chain corner}} {
        if {![dict exists $t $name]} { puts "FAIL $report: no table $name"; incr bad; continue }
        foreach r [dict get $t $name] {
            set want [format %.3f [expr {[dict get $r $rcol] / [dict get $r $fcol]}]]
            if {[dict get $r ratio] ne $want} {
                puts "FAIL $report $name ([join [lmap k $keys {dict get $r $k}]]) ratio: [dict get $r ratio], its $rcol / $fcol give $want"
                incr bad
            }
        }
    }
    if {![dict exists $t four_bit]} { return $bad }
    set cd {}; set sc {}
    foreach r [dict get $t carry_delay] { dict set cd [dict get $r chain] [dict get $r corner] $r }
    if {[dict exists $t section_carry]} { foreach r [dict get $t section_carry] { dict set sc [dict get $r corner] $r } }
    foreach r [dict get $t four_bit] {
        set ch [dict get $r chain]; set co [dict get $r corner]
        if {$ch eq "section"} {
            if {![dict exists $sc $co]} { puts "FAIL $report four_bit (section $co): no section_carry row"; incr bad; continue }
            set src [dict get $sc $co]; set mul 1
        } else {
            if {![dict exists $cd $ch $co]} { puts "FAIL $report four_bit ($ch $co): no carry_delay row"; incr bad; continue }
            set src [dict get $cd $ch $co]; set mul 4
        }
        foreach col {rise_ps fall_ps mean_ps energy_rise_fJ energy_fall_fJ energy_mean_fJ} {
            set v [dict get $src $col]
            set want [format %.[expr {[string length $v] - [string first . $v] - 1}]f [expr {$mul * $v}]]
            if {[dict get $r $col] ne $want} {
                puts "FAIL $report four_bit ($ch $co) $col: [dict get $r $col], $mul x the printed $v gives $want"
                incr bad
            }
        }
    }
    return $bad
}

proc unmet {report unmetfile {resultsfile ""}} {
    set results ""
    if {$resultsfile ne ""} {
        set f [open $resultsfile]; set results [read $f]; close $f
        if {![dict size $results]} { error "$resultsfile holds no result" }
    }
    set bad [ratio_columns $report]
    set want [dict create figures {} brief {}]
    foreach tr [targets_of $report] {
        if {![lindex $tr end]} { dict lappend want figures [lrange $tr 0 end-1] }
    }
    dict set want brief [zr::brief_rows $results]
    set got [zr::read_tables $unmetfile]
    set n 0
    foreach name [dict keys $zr::unmet_heads] {
        set head [dict get $zr::unmet_heads $name]
        if {![dict exists $got $name]} { puts "FAIL $unmetfile: no table $name"; incr bad; continue }
        # key columns: all but the last two (figures), the first two (brief)
        set nkey [expr {$name eq "figures" ? 4 : 2}]
        set have {}
        foreach r [dict get $got $name] {
            if {[lsort [dict keys $r]] ne [lsort $head]} { puts "FAIL $unmetfile $name: columns [dict keys $r], not $head"; incr bad; break }
            set vals [lmap h $head {dict get $r $h}]
            set key [join [lrange $vals 0 $nkey-1] " | "]
            if {[dict exists $have $key]} { puts "FAIL $unmetfile $name: duplicate row: $key"; incr bad; continue }
            dict set have $key $vals
        }
        set exp {}
        foreach vals [dict get $want $name] { dict set exp [join [lrange $vals 0 $nkey-1] " | "] $vals }
        dict for {key vals} $exp {
            incr n
            if {![dict exists $have $key]} { puts "FAIL $unmetfile $name: missing row: [join $vals { | }]"; incr bad; continue }
            foreach h $head a [dict get $have $key] b $vals {
                if {$a ne $b} { puts "FAIL $unmetfile $name ($key) $h: '$a', the figures give '$b'"; incr bad }
            }
        }
        dict for {key vals} $have {
            if {![dict exists $exp $key]} { puts "FAIL $unmetfile $name: extra row (met or built): [join $vals { | }]"; incr bad }
        }
        puts "unmet $name: [dict size $exp] row(s) expected, [dict size $have] listed"
    }
    foreach name [dict keys $got] {
        if {![dict exists $zr::unmet_heads $name]} { puts "FAIL $unmetfile: unknown table $name"; incr bad }
    }
    puts "unmet: $n row(s) checked against $report[expr {$resultsfile ne "" ? " and the run's results" : ""}], $bad difference(s)"
    return [expr {$bad ? 1 : 0}]
}

if {[file normalize [info script]] ne [file normalize $::argv0]} return

set usage "usage: check.tcl compare A.md B.md | unmet REPORT.md UNMET.md ?RESULTS.tcl? | targets REPORT.md"
lassign $argv mode a b c
switch -- $mode {
    compare - unmet { set files [list $a $b]; set n {3 4} }
    targets { set files [list $a]; set n {2} }
    default { zr::die 2 $usage }
}
if {[llength $argv] ni $n} { zr::die 2 $usage }
if {$c ne ""} { lappend files $c }
foreach f $files { if {![file readable $f]} { zr::die 2 "cannot read $f" } }
if {$mode eq "compare" && $c ne ""} { zr::die 2 $usage }
switch -- $mode {
    compare { exit [compare $a $b] }
    unmet {
        if {[catch {unmet $a $b $c} code]} { zr::die 2 "check: $code" }
        exit $code
    }
    targets {
        if {[catch {targets_of $a} ts]} { zr::die 2 "check: $ts" }
        foreach tr $ts {
            lassign $tr fig cell co st target measured met
            puts [format "%-7s %s | %s | %s | %s: %s vs %s" [expr {$met ? "met" : "NOT MET"}] $fig $cell $co $st $measured $target]
        }
        exit 0
    }
}
