# tcl/signoff/common.tcl -- procedures shared by the sign-off drivers
# (extraction, DRC, LVS, XOR).  Sourced by tclsh wrappers, never by Magic.
source [file join [file dirname [info script]] .. env.tcl]

namespace eval so {
    variable dir [file normalize [file dirname [info script]]]
}

# Print to stderr and leave with a set-up error (2).
proc so::die {msg} {
    puts stderr "error: $msg"
    exit 2
}

proc so::write_file {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}
proc so::read_file {path} {
    set f [open $path]; set t [read $f]; close $f; return $t
}

# Run a command (a list) with stdout+stderr into LOG; return its exit status
# (exec's error on a non-zero status or on stderr output is not a failure here).
proc so::run {log args} {
    set code 0
    if {[catch {exec {*}$args </dev/null >& $log} err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else {
            so::die "cannot run [lindex $args 0]: $err"
        }
    }
    return $code
}

# Run BODY (Magic Tcl) headless in folder DIR.  The body is wrapped so that a Tcl
# error exits 2 (Magic itself would print it and exit 0); a clean end exits 0.
# Returns Magic's exit status; the log is DIR/NAME.log.
proc so::magic {dir name body} {
    set script [file join $dir $name.magic.tcl]
    so::write_file $script [string map [list @DIR@ [list $dir] @BODY@ $body] {
if {[catch {
    cd @DIR@
@BODY@
} err]} {
    puts stderr "magic script error: $err"
    puts stderr $::errorInfo
    exit 2
}
exit 0
}]
    return [so::run [file join $dir $name.log] magic -dnull -noconsole -rcfile [zc::magicrc] $script]
}

# The reference port order of CELL: the hand schematic for our cells, the kit's
# SPICE for kit cells, "" when neither knows the cell.
proc so::ref_ports {cell} {
    set sch [file join $zc::root cells $cell schematic.spice]
    if {[file readable $sch]} {
        set p [so::subckt_ports [so::read_file $sch] $cell]
        if {$p ne ""} { return $p }
    }
    set kit [zc::hd spice sky130_fd_sc_hd.spice]
    if {[string match sky130_fd_sc_hd__* $cell] && [file readable $kit]} {
        return [so::subckt_ports [so::read_file $kit] $cell]
    }
    return ""
}

# SPICE text with continuation lines ("+ ...") joined.
proc so::spice_lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string match "+*" $l] && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# Ports of ".subckt CELL ..." in TEXT ("" if absent).
proc so::subckt_ports {text cell} {
    foreach l [so::spice_lines $text] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            set ports {}
            foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend ports $p } }
            return $ports
        }
    }
    return ""
}

# A SPICE number with an optional scale suffix, in farads/ohms.
proc so::spice_value {s} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkga])?} $s -> num suf]} { return 0.0 }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 a 1e-18]
    return [expr {double($num) * [dict get $scale [string tolower $suf]]}]
}

# ---- capacitance agreement of the rc netlist with the c-only one -----------
# rc (extract.tcl): the R network is extresist's, its capacitors rebuilt from the
# C-only extraction, so the totals must agree; a relative limit only (no absolute
# floor: a cell's total is several fF, never near zero).
namespace eval so { variable cap_tol 0.02 }

# {subckt total-farads count} of the capacitors of the one .subckt in TEXT.
proc so::netlist_caps {text {what netlist}} {
    set name ""; set in 0; set total 0.0; set n 0
    foreach l [so::spice_lines $text] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w] || [string match "\\**" [lindex $w 0]]} continue
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} {
            if {$name ne ""} { so::die "$what: more than one .subckt" }
            set name [lindex $w 1]; set in 1
        } elseif {$key eq ".ends"} {
            set in 0
        } elseif {$in && [string match c* $key]} {
            set v [lindex $w 3]
            if {![regexp -nocase {^[-+]?[0-9.]+(e[-+]?[0-9]+)?(meg|[fpnumkga])?$} $v]} {
                so::die "$what: capacitor [lindex $w 0] has no plain value: $l"
            }
            set total [expr {$total + [so::spice_value $v]}]
            incr n
        }
    }
    if {$name eq ""} { so::die "$what: no .subckt" }
    return [list $name $total $n]
}

# Relative difference of the rc total TRC from the c-only total TC.
proc so::cap_difference {tc trc} {
    expr {$tc > 0 ? abs($trc - $tc) / $tc : ($trc > 0 ? 1.0 : 0.0)}
}

# Print the comparison (EXTRA: more text for the line) and return 0 agree, 1 not.
proc so::cap_agreement {tc trc {extra ""}} {
    variable cap_tol
    set dev [so::cap_difference $tc $trc]
    puts [format "total C: c-only %.3f fF, rc %.3f fF%s, difference %.2f %% (limit %g %%)" \
              [expr {$tc * 1e15}] [expr {$trc * 1e15}] $extra [expr {$dev * 100}] [expr {$cap_tol * 100}]]
    if {$dev > $cap_tol} {
        puts [format "FAIL: rc total capacitance differs from the c-only extraction by more than %g %%" [expr {$cap_tol * 100}]]
        return 1
    }
    return 0
}

# ---- abutment arrays (the same geometry for Magic and KLayout) -------------

namespace eval so {
    variable row_um 2.72
    # longest stretch of cells between two taps in one row: the flow's tapcell
    # (-distance 14, sky130hd) puts a tap every 27.6 um in a row, the rows offset by
    # half of that (a checkerboard), leaving 27.6 - 0.46 um between two taps; every
    # diffusion of a stretch is then within 13.6 um of a tap of its own row (LU: 15 um)
    variable tap_um 27.14
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
    # kit neighbours known to be clean in mixed rows (tool-facts)
    variable kit_neighbours {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
        sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__dfxtp_1}
}

# Width in um of a cell from its .mag FIXED_BBOX (the placement box).
proc so::mag_width_um {mag} {
    set text [so::read_file $mag]
    set scale 1.0
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> a b]} { set scale [expr {double($a) / $b}] }
    if {![regexp -line {FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $text -> x1 y1 x2 y2]} {
        so::die "$mag has no FIXED_BBOX property"
    }
    # sky130 lambda is 0.01 um
    return [expr {($x2 - $x1) * $scale * 0.01}]
}

# A sequence of the items in which every ordered pair (a b), a == b included,
# occurs as neighbours (an Euler circuit of the complete digraph with loops).
proc so::all_pairs {items} {
    set n [llength $items]
    if {$n == 0} { return {} }
    for {set i 0} {$i < $n} {incr i} {
        set out($i) {}
        for {set j 0} {$j < $n} {incr j} { lappend out($i) $j }
    }
    set stack {0}; set path {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $out($v)]} {
            set w [lindex $out($v) 0]
            set out($v) [lrange $out($v) 1 end]
            lappend stack $w
        } else {
            lappend path $v
            set stack [lrange $stack 0 end-1]
        }
    }
    set seq {}
    foreach i [lreverse $path] { lappend seq [lindex $items $i] }
    return $seq
}

# Instances {cell orient} of one row of the array from OURS (our cell names):
# every ordered pair of our cells in both orientations (N, FN = mirrored in x),
# then each of them between kit neighbours.  Taps close the row and split it into
# stretches of at most tap_um (as the flow places them); where a tap splits two
# neighbours, the next stretch repeats the left one, so every pair still abuts --
# every pair that fits between two taps: two cells wider together than tap_um (a
# Manchester section beside a full adder) never abut in a row the flow has tapped, so
# the next stretch starts with the right one instead.
proc so::array_row {ours width} {
    variable tap; variable kit_neighbours; variable tap_um
    set variants {}
    foreach c $ours { foreach o {N FN} { lappend variants [list $c $o] } }
    set seq [so::all_pairs $variants]
    set kits [llength $kit_neighbours]
    set k 0
    foreach v $variants {
        lappend seq [list [lindex $kit_neighbours [expr {$k % $kits}]] N] $v
        incr k
    }
    # a kit cell also on the right of the last variant, then the unused ones
    lappend seq [list [lindex $kit_neighbours [expr {$k % $kits}]] N]
    foreach kc [lrange $kit_neighbours [expr {$k + 1}] end] { lappend seq [list $kc N] }

    set row [list [list $tap N]]
    set i 0
    set n [llength $seq]
    while {$i < $n} {
        # one stretch: from seq(i) while it fits (at least two cells)
        set j $i
        set w [dict get $width [lindex $seq $i 0]]
        while {$j + 1 < $n} {
            set wn [dict get $width [lindex $seq [expr {$j + 1}] 0]]
            if {$w + $wn > $tap_um} break
            set w [expr {$w + $wn}]
            incr j
        }
        if {$w > $tap_um} { so::die "[lindex $seq $i 0] ($w um) is wider than the space between two taps ($tap_um um)" }
        lappend row {*}[lrange $seq $i $j] [list $tap N]
        if {$j + 1 >= $n} break
        # repeat the last cell so that it abuts the next one too, unless the stretch
        # held it alone or the two cannot share a stretch
        set wn [dict get $width [lindex $seq [expr {$j + 1}] 0]]
        set i [expr {$j > $i && [dict get $width [lindex $seq $j 0]] + $wn <= $tap_um ? $j : $j + 1}]
    }
    return $row
}

# Placements {cell orient x y} in um.  WIDTH is a dict cell -> um.
#   array: row 1 as so::array_row; row 2 the same cells in reverse order, rotated
#          180 degrees (N -> S, FN -> FS) so that it shares row 1's VPWR rail.
#   single CELL: tap, CELL, tap.
proc so::placements {kind ours width} {
    variable row_um; variable tap
    if {$kind eq "single"} {
        set rows [list [list [list $tap N] [list $ours N] [list $tap N]]]
    } else {
        set r1 [so::array_row $ours $width]
        set r2 {}
        foreach i [lreverse $r1] {
            lassign $i c o
            lappend r2 [list $c [dict get {N S FN FS} $o]]
        }
        set rows [list $r1 $r2]
    }
    set out {}
    set y 0.0
    foreach row $rows {
        set x 0.0
        foreach i $row {
            lassign $i c o
            lappend out [list $c $o [format %.3f $x] [format %.3f $y]]
            set x [expr {$x + [dict get $width $c]}]
        }
        set y [expr {$y + $row_um}]
    }
    return $out
}

# Widths of our cells (from their .mag files) and of every kit cell the arrays use.
proc so::array_widths {mags} {
    variable tap; variable kit_neighbours
    set w [dict create]
    foreach m $mags { dict set w [file rootname [file tail $m]] [so::mag_width_um $m] }
    foreach c [list $tap {*}$kit_neighbours] {
        dict set w $c [so::mag_width_um [zc::hd mag $c.mag]]
    }
    return $w
}
