# tests/cases/signoff/damage.tcl -- make a damaged copy of a cell's .mag for a sign-off test.
#   tclsh tests/cases/signoff/damage.tcl KIND IN.mag OUTDIR ?ARGS? ?-gds? ?-verify?
# Writes OUTDIR/<cell>.mag (OUTDIR is the test's run folder, never the build's);
# -gds also writes OUTDIR/<cell>.gds from it with Magic (for the KLayout check);
# -verify extracts the original and the copy and exits 2 unless the netlists differ.
# Each KIND finds its target in the layout (labels, connectivity), never by fixed
# coordinates, and exits 2 when it finds none, so a changed layout cannot silently
# stop being damaged:
#   li_near LABEL   a li1 box 0.12 um (< li.3 0.17 um) beside the li1 shape under LABEL
#   edge_met1       a met1 box 0.05 um inside the left (else right) cell edge, 0.145 um
#                   clear of all met1 of the cell: clean alone, 0.10 um (< met1.2 0.14 um)
#                   from its mirror image where two copies abut in a row
#   swap_labels A B every label A renamed B and every B renamed A (ports unchanged)
#   only_contact ?inner?  the poly contact of a gate node that has no other poly
#                   contact becomes plain poly (li1 kept above it): the gate floats;
#                   inner: only a node whose li1 carries no label (not an input pin)
#   none            no damage: the control that the copy and -gds path add no findings
#   cut_strap       the li1 strap of an unlabelled inner node that joins diff contacts
#                   of separate diffusions is erased (the contacts stay)
# Exit: 0 copy written, 2 no target / no effect / tool error.
source [file join [file dirname [info script]] .. .. .. tcl signoff common.tcl]

set flags {}; set args {}
foreach a $argv { if {[string match -* $a]} { lappend flags $a } else { lappend args $a } }
if {[llength $args] < 3} { puts stderr "usage: tclsh tests/cases/signoff/damage.tcl KIND IN.mag OUTDIR ?ARGS? ?-gds? ?-verify?"; exit 2 }
set args [lassign $args kind in outdir]
zc::require_kit
set in [file normalize $in]
set outdir [file normalize $outdir]
set cell [file rootname [file tail $in]]
if {[file dirname $in] eq $outdir} { so::die "the damaged copy must not overwrite $in" }
file mkdir $outdir
set out [file join $outdir $cell.mag]

# ---- the .mag as text: sections of rects, labels --------------------------------
set lines [split [string trimright [so::read_file $in] \n] \n]
set unit 0.005
foreach l $lines {
    if {[regexp {^magscale\s+(\d+)\s+(\d+)} $l -> a b]} { set unit [expr {0.01 * $a / $b}] }
}
proc units {um} { expr {int(round($um / $::unit))} }

# rects: list of {layer x1 y1 x2 y2 lineno}; labels: {text layer x1 y1 x2 y2 lineno}
set rects {}; set labels {}; set section ""
set bbox {}
for {set i 0} {$i < [llength $lines]} {incr i} {
    set w [regexp -all -inline {\S+} [lindex $lines $i]]
    if {[regexp {^<< (\S+) >>$} [lindex $lines $i] -> section]} continue
    if {[lindex $w 0] eq "rect" && $section ni {labels properties}} {
        lappend rects [list $section {*}[lrange $w 1 4] $i]
    } elseif {[lindex $w 0] in {rlabel flabel}} {
        set c [lrange $w 2 end]
        if {![string is integer [lindex $c 0]]} { set c [lrange $c 1 end] }
        lappend labels [list [lindex $w end] [lindex $w 1] {*}[lrange $c 0 3] $i]
    } elseif {[lindex $w 1] eq "FIXED_BBOX"} {
        set bbox [lrange $w 2 5]
    }
}
if {[llength $bbox] != 4} { so::die "$in has no FIXED_BBOX" }
lassign $bbox bx1 by1 bx2 by2

# li1-bearing, diffusion and poly layers of the sky130 .mag files
set li_types   {locali ndiffc pdiffc polycont viali nsubdiffcont psubdiffcont ndiodec pdiodec}
set diffc      {ndiffc pdiffc}
set poly_types {poly polycont}
proc is_gate {layer} { expr {[string match *mos* $layer] || [string match *fet* $layer]} }

proc touch {a b} {
    lassign $a - ax1 ay1 ax2 ay2; lassign $b - bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    # overlap, or a shared edge of positive length
    expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}
}
# Connected groups (lists of rect indices into RS) of the rects in RS.
proc groups {rs} {
    set n [llength $rs]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    proc find {i} { upvar up up; while {$up($i) != $i} { set i $up($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[touch [lindex $rs $i] [lindex $rs $j]]} {
                set a [find $i]; set b [find $j]
                if {$a != $b} { set up($a) $b }
            }
        }
    }
    set g [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend g [find $i] $i }
    return [dict values $g]
}
proc rects_of {types} {
    set out {}
    foreach r $::rects { if {[lindex $r 0] in $types || ("gate" in $types && [is_gate [lindex $r 0]])} { lappend out $r } }
    return $out
}
proc overlaps_any {box rs clear} {
    lassign $box x1 y1 x2 y2
    foreach r $rs {
        lassign $r - rx1 ry1 rx2 ry2
        if {$rx1 < $x2 + $clear && $rx2 > $x1 - $clear && $ry1 < $y2 + $clear && $ry2 > $y1 - $clear} { return 1 }
    }
    return 0
}

# edits: lines to drop, rects to add per section
set drop {}
set add [dict create]
proc add_rect {layer box} { dict lappend ::add $layer "rect [join $box { }]" }
proc um {v} { format %.3f [expr {$v * $::unit}] }
proc box_um {b} { join [lmap v $b {um $v}] " " }

switch $kind {
    li_near {
        lassign $args label
        set lis [rects_of $li_types]
        # the li1 shape (connected li1 rects) under the label
        set shape {}
        foreach lb $labels {
            lassign $lb text layer x1 y1 x2 y2
            if {$text ne $label || $layer ne "locali"} continue
            set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
            foreach g [groups $lis] {
                foreach i $g {
                    lassign [lindex $lis $i] - rx1 ry1 rx2 ry2
                    if {$rx1 <= $cx && $cx <= $rx2 && $ry1 <= $cy && $cy <= $ry2} { set shape [lmap j $g {lindex $lis $j}] }
                }
                if {$shape ne ""} break
            }
            if {$shape ne ""} break
        }
        if {$shape eq ""} { so::die "no li1 label $label over li1 in $in" }
        set gap [units 0.12]; set long [units 0.34]; set short [units 0.17]
        # a box 0.12 um off one side of one rect of the shape, with nothing in the gap;
        # first one that stands apart from all li1, else one that only avoids the shape
        set placed {}
        foreach strict {1 0} {
            foreach r $shape {
                lassign $r - rx1 ry1 rx2 ry2
                set xc [expr {($rx1 + $rx2) / 2}]; set yc [expr {($ry1 + $ry2) / 2}]
                foreach side {right left top bottom} {
                    switch $side {
                        right  { set box [list [expr {$rx2 + $gap}] [expr {$yc - $long / 2}] [expr {$rx2 + $gap + $short}] [expr {$yc + $long / 2}]]
                                 set gapbox [list [expr {$rx2 + 1}] [lindex $box 1] [expr {$rx2 + $gap - 1}] [lindex $box 3]] }
                        left   { set box [list [expr {$rx1 - $gap - $short}] [expr {$yc - $long / 2}] [expr {$rx1 - $gap}] [expr {$yc + $long / 2}]]
                                 set gapbox [list [expr {$rx1 - $gap + 1}] [lindex $box 1] [expr {$rx1 - 1}] [lindex $box 3]] }
                        top    { set box [list [expr {$xc - $long / 2}] [expr {$ry2 + $gap}] [expr {$xc + $long / 2}] [expr {$ry2 + $gap + $short}]]
                                 set gapbox [list [lindex $box 0] [expr {$ry2 + 1}] [lindex $box 2] [expr {$ry2 + $gap - 1}]] }
                        bottom { set box [list [expr {$xc - $long / 2}] [expr {$ry1 - $gap - $short}] [expr {$xc + $long / 2}] [expr {$ry1 - $gap}]]
                                 set gapbox [list [lindex $box 0] [expr {$ry1 - $gap + 1}] [lindex $box 2] [expr {$ry1 - 1}]] }
                    }
                    lassign $box x1 y1 x2 y2
                    if {$x1 < $bx1 || $x2 > $bx2 || $y1 < $by1 + [units 0.3] || $y2 > $by2 - [units 0.3]} continue
                    if {[overlaps_any $gapbox $lis 0]} continue
                    if {[overlaps_any $box [expr {$strict ? $lis : $shape}] 1]} continue
                    set placed $box; set target $r
                    break
                }
                if {$placed ne ""} break
            }
            if {$placed ne ""} break
        }
        if {$placed eq ""} { so::die "no free place 0.12 um beside the li1 of $label" }
        add_rect locali $placed
        puts "damage li_near: li1 box [box_um $placed] um, 0.12 um from the li1 of $label ([box_um [lrange $target 1 4]] um)"
    }
    edge_met1 {
        # cells draw met1 only in the rails: a box between them, 0.145 um clear of all met1
        set m1 [rects_of {metal1 viali}]
        set w [units 0.14]; set h [units 0.6]; set clear [units 0.145]
        set placed {}
        foreach x1 [list [expr {$bx1 + [units 0.05]}] [expr {$bx2 - [units 0.05] - $w}]] {
            for {set y [expr {$by1 + [units 0.4]}]} {$y + $h <= $by2 - [units 0.4]} {incr y [units 0.01]} {
                set box [list $x1 $y [expr {$x1 + $w}] [expr {$y + $h}]]
                if {![overlaps_any $box $m1 $clear]} { set placed $box; break }
            }
            if {$placed ne ""} break
        }
        if {$placed eq ""} { so::die "no place at a cell edge 0.145 um clear of all met1" }
        add_rect metal1 $placed
        puts "damage edge_met1: met1 box [box_um $placed] um, 0.05 um inside a cell edge: clean alone, 0.10 um from its mirror image"
    }
    swap_labels {
        lassign $args a b
        set n 0
        foreach lb $labels {
            lassign $lb text - - - - - i
            if {$text ni [list $a $b]} continue
            set new [expr {$text eq $a ? $b : $a}]
            lset lines $i [regsub {\S+$} [lindex $lines $i] $new]
            incr n
        }
        if {$n == 0} { so::die "no label $a or $b in $in" }
        puts "damage swap_labels: $n labels swapped ($a <-> $b)"
    }
    only_contact {
        set ps [rects_of [list {*}$poly_types gate]]
        set found {}
        foreach g [groups $ps] {
            set pcs {}
            foreach i $g { if {[lindex $ps $i 0] eq "polycont"} { lappend pcs [lindex $ps $i] } }
            if {[llength $pcs] == 0} continue
            set gates 0
            foreach i $g { if {[is_gate [lindex $ps $i 0]]} { incr gates } }
            # one contact (one connected group of polycont rects) on a poly net with gates
            if {$gates > 0 && [llength [groups $pcs]] == 1} { lappend found $pcs }
        }
        # inner: only contacts whose li1 side carries no label (not an input pin)
        if {[lindex $args 0] eq "inner"} {
            set lis [rects_of $li_types]
            set inner {}
            foreach pcs $found {
                set pc [lindex $pcs 0]
                foreach g [groups $lis] {
                    set shape [lmap i $g {lindex $lis $i}]
                    if {[lsearch -exact $shape $pc] < 0} continue
                    set labelled 0
                    foreach lb $labels {
                        lassign $lb - layer x1 y1 x2 y2
                        foreach r $shape { if {$layer eq "locali" && [touch $r [list - $x1 $y1 $x2 $y2]]} { set labelled 1 } }
                    }
                    if {!$labelled} { lappend inner $pcs }
                }
            }
            set found $inner
        }
        if {![llength $found]} { so::die "no [lindex $args 0] gate node with a single poly contact" }
        # the lowest, then leftmost such contact
        set pcs [lindex [lsort -integer -index 2 [lsort -integer -index 1 [lmap p $found {list $p {*}[lrange [lindex $p 0] 1 2]}]]] 0 0]
        foreach r $pcs {
            lappend drop [lindex $r 5]
            add_rect poly [lrange $r 1 4]
            add_rect locali [lrange $r 1 4]
        }
        puts "damage only_contact: the only poly contact of [expr {[lindex $args 0] eq "inner" ? "an inner" : "a"}] gate node ([llength $found] candidates) at [box_um [lrange [lindex $pcs 0] 1 4]] um became poly"
    }
    cut_strap {
        set lis [rects_of $li_types]
        set diffs [rects_of {ndiff pdiff ndiffc pdiffc}]
        # diffusion region of each diff contact rect
        set region [dict create]
        set k 0
        foreach g [groups $diffs] {
            foreach i $g { dict set region [lindex $diffs $i 5] $k }
            incr k
        }
        set found {}
        foreach g [groups $lis] {
            set layers [lmap i $g {lindex $lis $i 0}]
            if {"viali" in $layers || "polycont" in $layers} continue
            set labelled 0
            foreach lb $labels {
                lassign $lb - layer x1 y1 x2 y2
                set b [list - $x1 $y1 $x2 $y2]
                foreach i $g { if {$layer eq "locali" && [touch [lindex $lis $i] $b]} { set labelled 1 } }
            }
            if {$labelled} continue
            set regions {}
            foreach i $g {
                set r [lindex $lis $i]
                if {[lindex $r 0] in $diffc && [dict exists $region [lindex $r 5]]} {
                    lappend regions [dict get $region [lindex $r 5]]
                }
            }
            set regions [lsort -unique $regions]
            set straps {}
            foreach i $g { if {[lindex $lis $i 0] eq "locali"} { lappend straps [lindex $lis $i] } }
            if {[llength $regions] >= 2 && [llength $straps]} { lappend found $straps }
        }
        if {![llength $found]} { so::die "no unlabelled li1 strap joining separate diffusions" }
        set straps [lindex [lsort -integer -index 2 [lsort -integer -index 1 [lmap s $found {list $s {*}[lrange [lindex $s 0] 1 2]}]]] 0 0]
        foreach r $straps { lappend drop [lindex $r 5] }
        puts "damage cut_strap: erased [llength $straps] li1 boxes of an inner node strap ([llength $found] candidates), first at [box_um [lrange [lindex $straps 0] 1 4]] um"
    }
    none {
        puts "damage none: an undamaged copy (the control of the -gds path)"
    }
    default { so::die "unknown damage kind $kind" }
}

# ---- write the copy ---------------------------------------------------------------
set text {}
set present {}
foreach l $lines { if {[regexp {^<< (\S+) >>$} $l -> s]} { lappend present $s } }
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    # new sections go before the labels (or wherever the rects end)
    if {[regexp {^<< (labels|properties|end) >>$} $l] && [dict size $add]} {
        dict for {s rs} $add {
            if {$s in $present} continue
            lappend text "<< $s >>" {*}$rs
        }
        dict for {s rs} $add { if {$s ni $present} { dict unset add $s } }
    }
    if {$i in $drop} continue
    # a GDS_FILE reference would make Magic write the undamaged GDS of the original
    if {[regexp {^string GDS_(FILE|START|END) } $l]} continue
    lappend text $l
    if {[regexp {^<< (\S+) >>$} $l -> s] && [dict exists $add $s]} {
        lappend text {*}[dict get $add $s]
        dict unset add $s
    }
}
so::write_file $out "[join $text \n]\n"
puts "wrote $out"

if {"-gds" in $flags} {
    set code [so::magic $outdir gds "    load $cell\n    gds write $cell.gds\n"]
    if {$code != 0 || ![file exists [file join $outdir $cell.gds]]} { so::die "magic gds write exited $code, see $outdir/gds.log" }
    puts "wrote [file join $outdir $cell.gds]"
}
if {"-verify" in $flags} {
    # the damaged copy must extract to a different netlist than the original
    foreach {tag mag} [list orig $in dmg $out] {
        set d [file join $outdir verify_$tag]
        set code [so::run [file join $outdir verify_$tag.log] [info nameofexecutable] \
                      [file join $so::dir extract.tcl] lvs $mag $cell $d]
        if {$code != 0} { so::die "extraction of the $tag copy exited $code" }
        set net($tag) [lsearch -all -inline -not [split [so::read_file [file join $d $cell.lvs.spice]] \n] {\**}]
    }
    if {$net(orig) eq $net(dmg)} { so::die "the damage did nothing: the extracted netlist is unchanged" }
    puts "verified: the damaged copy extracts to a different netlist ([llength $net(orig)] -> [llength $net(dmg)] lines)"
}
exit 0
