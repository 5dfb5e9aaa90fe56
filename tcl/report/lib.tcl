# tcl/report/lib.tcl -- shared procedures of the ripple-chain report (namespace zr):
# the chains, where each cell's layout and extraction live, model includes,
# running ngspice (one thread, own folder) and reading/writing the report tables.
# Sourced by bench.tcl, write.tcl, crosscheck.tcl and check.tcl.
source [file join [file dirname [info script]] .. env.tcl]
source [file join $zc::root spec corners.tcl]
source [file join $zc::root spec targets.tcl]
source [file join $zc::root spec liberty.tcl]

namespace eval zr {
    variable here [file dirname [file normalize [info script]]]
    # Every chain: the stage cells in order (they repeat), the carry pins of
    # each cell, and whether the cell inverts the carry.  spec/targets.tcl's `stages`
    # measured stages + 1 load stage; the figures are means over the settled stages
    # (settled_from .. stages: the first stages turn the ideal ramp into a real cell's
    # waveform, so every chain's figures come from stages driven as in a block).  Each chain runs in both data states that propagate the carry
    # (A xor B = 1 in every bit): the cells are not symmetric in A and B (the even
    # cell's COUT_N falls 17 % slower with A=0 B=1 than with A=1 B=0), so a bit's
    # delay is the worse of the two, as in the Liberty and an STA.
    variable chains {
        zocarry {
            title "zocarry mfa_even_1 / mfa_odd_1"
            stages {zocarry__mfa_even_1 zocarry__mfa_odd_1}
        }
        fa_1 {
            title "kit fa_1, CIN->COUT"
            stages {sky130_fd_sc_hd__fa_1}
        }
        maj3_1 {
            title "kit maj3_1, C->X"
            stages {sky130_fd_sc_hd__maj3_1}
        }
        fahcon_fahcin {
            title "kit fahcon_1 / fahcin_1, CI->COUT_N / CIN->COUT"
            stages {sky130_fd_sc_hd__fahcon_1 sky130_fd_sc_hd__fahcin_1}
        }
    }
    # carry in, carry out, 1 if the output is the inverted carry of the input
    variable carry_pins {
        zocarry__mfa_even_1       {in CI  out COUT_N invert 1}
        zocarry__mfa_odd_1        {in CIN out COUT   invert 1}
        sky130_fd_sc_hd__fa_1     {in CIN out COUT   invert 0}
        sky130_fd_sc_hd__maj3_1   {in C   out X      invert 0}
        sky130_fd_sc_hd__fahcon_1 {in CI  out COUT_N invert 1}
        sky130_fd_sc_hd__fahcin_1 {in CIN out COUT   invert 1}
    }
    # polarity of the carry node that feeds each cell: 0 true carry, 1 inverted
    variable in_polarity {
        zocarry__mfa_even_1 0 zocarry__mfa_odd_1 1
        sky130_fd_sc_hd__fa_1 0 sky130_fd_sc_hd__maj3_1 0
        sky130_fd_sc_hd__fahcon_1 0 sky130_fd_sc_hd__fahcin_1 1
    }
    # data states: name -> levels of the side inputs of every bit
    variable states {AB10 {A 1 B 0} AB01 {A 0 B 1}}
    variable nstages [dict get $zc::targets stages]
    variable settled_from [dict get $zc::targets settled_from]
    variable ramp_slew [dict get $zc::targets bench_slew_ns]
    # Cross-check tolerances {relative absolute-floor (SI)}: a figure passes when it is
    # within either.  Why these values: the head of crosscheck.tcl.
    variable xc_tol {
        delay   {0.02 1e-12}
        slew    {0.03 2e-12}
        load    {0.02 0}
        energy  {0.02 0}
        ratio   {0.02 0}
        liberty {0.15 4e-12}
        liberty_slew {0.20 4e-12}
        area    {0 1e-3}
    }
}

proc zr::die {code msg} { puts stderr $msg; exit $code }

# ---- the Manchester carry section (issue 7) ------------------------------------
# Its figures come from a chain of sections as a ripple of sections builds it (the
# 16-bit adder): each section's CO drives the next section's CI_N.  CO is the true
# carry and CI_N takes the inverted one, so the carry's polarity alternates from
# section to section (with every P = 1 a rising CI_N gives a falling CO in every
# section); for timing that is the real thing, since every section is driven by a
# real section and loaded by one.  Stages, settled stages, the ramp and its slew are
# the chains' (spec/targets.tcl).
#   chain     levels of P and G in every section of the chain: the carry propagates
#   taps      the sum taps C1_N..C3_N, each loaded by tap_fF to ground: the project's
#             side load (every output not being timed carries 3.4 fF); a kit
#             xnor2_1 input is 4.5 fF, a sum XNOR drawn for the section smaller
#   g0        the G0 -> CO bench: the measured section with P0 = 0, P1..P3 = 1 (bit 0
#             decides, bits 1-3 propagate), its CI_N held at ci_n by a driving section
#             (its every P = 1), its CO loading a section loaded by a section
#   floor_fF  coupling capacitors (between two signal nets) below it are simulated as
#             the same capacitance from each node to ground, as the extracted
#             simulation does (tcl/check/simcheck.tcl): 9329 of the R+C netlist's 11538
#             capacitors; the chain runs 2.2x faster, its delays move 0.15 % (1.1 ps
#             faster), a rising CO's energy 0.4 %, a falling CO's 2.6 % (a small
#             difference of two large flows, see the report)
#   half_ns   the bench's half period per corner (each edge's window): a carry
#             crosses the chain's 7 sections in 5.5 ns at tt and 9 ns at ss, and a CO
#             charges the next section's chain with a tail of about 0.65 ns at tt
#   step_ps   ngspice's largest time step: every delay within 0.45 ps (0.22 ps on
#             the settled sections) and every energy within 0.01 % of a run with 5 ps
#             steps, at a fifth of its run time
namespace eval zr {
    variable section {
        cell zocarry__mcc4_1
        in CI_N out CO taps {C1_N C2_N C3_N}
        tap_fF 3.4
        chain {P0 1 P1 1 P2 1 P3 1 G0 0 G1 0 G2 0 G3 0}
        g0 {pin G0 levels {P0 0 P1 1 P2 1 P3 1 G1 0 G2 0 G3 0} ci_n 1}
        floor_fF 0.001
        half_ns {tt_025C_1v80 10.0 ss_100C_1v60 16.0}
        step_ps 20
    }
}
proc zr::section_cell {} { dict get $zr::section cell }
# half period (ns) of the section's benches at CORNER (the longest one for a corner
# not listed)
proc zr::section_half {corner} {
    set h [dict get $zr::section half_ns]
    expr {[dict exists $h $corner] ? [dict get $h $corner] : [tcl::mathfunc::max {*}[dict values $h]]}
}

# Copy of the R+C netlist NET of the section in DIR in which every capacitor between
# two signal nets below floor_fF becomes one of the same value from each of its nodes
# to VGND (each node keeps its total capacitance).  Returns the copy's path; rewritten
# only when NET is newer.
proc zr::sparse_netlist {net dir} {
    set cell [zr::section_cell]
    set floor [dict get $zr::section floor_fF]
    set out [file join $dir [file tail $net]]
    if {[file exists $out] && [file mtime $out] >= [file mtime $net]} { return $out }
    set f [open $net]; set lines [split [read $f] \n]; close $f
    set rails {VGND VNB VPB VPWR}
    set keep {}; set cg {}; set in 0; set n 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} { set in [expr {[lindex $w 1] eq $cell}] }
        if {$in && [string match c* $key] && [llength $w] == 4
                && [lindex $w 1] ni $rails && [lindex $w 2] ni $rails
                && [regexp -nocase {^([0-9.eE+-]+)f$} [lindex $w 3] -> v] && $v < $floor} {
            foreach node [lrange $w 1 2] { dict set cg $node [expr {[dict exists $cg $node] ? [dict get $cg $node] + $v : $v}] }
            incr n
            continue
        }
        if {$in && $key eq ".ends"} {
            set k 0
            dict for {node v} $cg { lappend keep [format "Cfloor%d %s VGND %.6gf" [incr k] $node $v] }
            set in 0
        }
        lappend keep $l
    }
    if {!$n} { error "$net: no coupling below $floor fF in subckt $cell" }
    file mkdir $dir
    set f [open $out.tmp w]; puts -nonewline $f [join $keep \n]; close $f
    file rename -force $out.tmp $out
    return $out
}

proc zr::is_ours {cell} { expr {[string match zocarry__* $cell]} }
# the mirror pair, whose cells the per-cell targets (cell_ratio_*, area_vs_fa1) judge:
# the cells of our ripple chain (not every cell of the library: the Manchester section
# has targets of its own)
proc zr::mirror_cells {} { zr::chain_cells zocarry }
proc zr::short {cell} { regsub {^sky130_fd_sc_hd__} $cell {} }
# the stages whose figures count (settled_from .. nstages)
proc zr::settled {} {
    set l {}
    for {set k $zr::settled_from} {$k <= $zr::nstages} {incr k} { lappend l $k }
    return $l
}
proc zr::chain_cells {chain} {
    lsort -unique [dict get $zr::chains $chain stages]
}
proc zr::all_cells {} {
    set cells {}
    foreach ch [dict keys $zr::chains] { lappend cells {*}[dict get $zr::chains $ch stages] }
    return $cells
}
# cell of stage K (1-based; stage nstages+1 is the load stage)
proc zr::stage_cell {chain k} {
    set st [dict get $zr::chains $chain stages]
    lindex $st [expr {($k - 1) % [llength $st]}]
}

# The layout the bench extracts: ours from build/cells, the kit's .mag where it lies
# (the extraction driver copies it before Magic touches it).
proc zr::layout {cell} {
    if {[zr::is_ours $cell]} { return [file join $zc::build cells $cell.mag] }
    return [zc::hd mag $cell.mag]
}
# build folder of the report: extractions (ext/), chain decks (chain/), figures
namespace eval zr { variable work [file join $zc::build report] }
proc zr::workdir {args} { file join $zr::work {*}$args }

# R+C netlist of CELL, made by the sign-off helper's driver into OUTROOT/CELL/.
proc zr::extract {cell outroot} {
    set drv [file join $zc::root tcl signoff extract.tcl]
    if {![file exists $drv]} { error "extraction driver $drv is missing" }
    set lay [zr::layout $cell]
    if {![file exists $lay]} { error "layout $lay is missing (make cells)" }
    set out [file join $outroot $cell]
    file mkdir $out
    set net [file join $out $cell.rc.spice]
    # up to date: newer than the layout and the driver (re-extracting would also make
    # every deck that includes it look new)
    if {[file exists $net]} {
        set newest [file mtime $lay]
        foreach f [glob -nocomplain [file join [file dirname $drv] *.tcl]] { set newest [expr {max($newest, [file mtime $f])}] }
        if {[file mtime $net] > $newest} { return $net }
    }
    if {[catch {exec tclsh $drv rc $lay $cell $out >& [file join $out extract.log]} err opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
        error "extraction of $cell failed (exit $code), see $out/extract.log"
    }
    if {![file exists $net]} { error "extraction of $cell wrote no $net" }
    return $net
}

# Port names of subckt CELL in NETLIST, in order.
proc zr::subckt_ports {netlist cell} {
    set f [open $netlist]; set text [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> rest]} {
            set ports {}
            foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
            return $ports
        }
    }
    error "no subckt $cell in $netlist"
}

# Transistors in subckt CELL of NETLIST: instance lines (X or M) of a sky130 fet model.
proc zr::count_fets {netlist cell} {
    set f [open $netlist]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set in 0; set n 0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} { break }
        if {$in && [regexp -nocase {^[xm]\S*\s.*\s(sky130_fd_pr__)?[np]fet_01v8\S*} $l]} { incr n }
    }
    if {!$in} { error "no subckt $cell in $netlist" }
    return $n
}

# Width and height (um) of the layout's abutment box: FIXED_BBOX of the .mag
# (internal units scaled by magscale), else the box around every rect.
proc zr::mag_size {mag} {
    set f [open $mag]; set text [read $f]; close $f
    set num 1; set den 1
    regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> num den
    # one internal unit = 0.01 um * den / num  (magscale 1 2 -> 5 nm)
    set unit [expr {0.01 * $num / double($den)}]
    if {[regexp -line {^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $text -> x1 y1 x2 y2]} {
        return [list [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}] FIXED_BBOX]
    }
    set x1 {}; set y1 {}; set x2 {}; set y2 {}
    foreach {- a b c d} [regexp -all -inline -line {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $text] {
        if {$x1 eq "" || $a < $x1} { set x1 $a }
        if {$y1 eq "" || $b < $y1} { set y1 $b }
        if {$x2 eq "" || $c > $x2} { set x2 $c }
        if {$y2 eq "" || $d > $y2} { set y2 $d }
    }
    if {$x1 eq ""} { error "no geometry in $mag" }
    return [list [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}] rects]
}

# Corner parameters: models vdd temp
proc zr::corner {name} { dict get $zc::corners $name }

# The model section of the combined library written out as .include/.param lines
# with absolute paths (much faster to load than .lib, tool-facts).
proc zr::model_lines {corner} {
    set sec [dict get [zr::corner $corner] models]
    set lib [zc::kit libs.tech combined sky130.lib.spice]
    set dir [file dirname $lib]
    set f [open $lib]; set lines [split [read $f] \n]; close $f
    set in 0; set out {}
    foreach l $lines {
        set t [string trim $l]
        if {[regexp -nocase "^\\.lib\\s+$sec\$" $t]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.endl} $t]} { set in 2; break }
        if {[regexp -nocase {^\.include\s+"?([^"]+)"?} $t -> p]} {
            lappend out ".include \"[file join $dir $p]\""
        } elseif {[regexp -nocase {^\.param} $t]} {
            lappend out $t
        }
    }
    if {$in != 2} { error "section $sec not found in $lib" }
    join $out \n
}

# A comment line naming size and time of FILES: a deck that includes them changes
# when they do, so an identical deck text means an identical simulation.
proc zr::stamp {files} {
    set t "* inputs"
    foreach f $files { append t " [file tail $f]:[file size $f]:[file mtime $f]" }
    return $t
}

# The deck in DIR/NAME.spice was run on exactly TEXT to its end (its log says
# "DECK DONE", echoed last by every deck): its results can be reused.
proc zr::deck_done {dir name text} {
    set deck [file join $dir $name.spice]
    set log [file join $dir $name.log]
    if {![file exists $deck] || ![file exists $log] || [file mtime $log] < [file mtime $deck]} { return 0 }
    set f [open $log]; set l [read $f]; close $f
    if {![regexp -line {^DECK DONE$} $l]} { return 0 }
    set f [open $deck]; set old [read $f]; close $f
    expr {[string trimright $old] eq [string trimright $text]}
}

# Write DECK text into DIR/NAME.spice with a one-thread .spiceinit beside it.
proc zr::write_deck {dir name text} {
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $dir $name.spice] w]; puts $f $text; close $f
    return [file join $dir $name.spice]
}

# Start ngspice on DECK in its folder; returns a channel (read it to the end).
proc zr::ngspice_open {deck} {
    set dir [file dirname $deck]
    set ::env(OMP_NUM_THREADS) 1
    set cmd [list | sh -c "cd '$dir' && exec ngspice -b '[file tail $deck]' > '[file rootname [file tail $deck]].log' 2>&1"]
    open $cmd r
}

# Rough cost of a deck: the size of the included R+C netlists times the instances
# of each (the costly decks start first so that the workers end together).
proc zr::deck_cost {deck} {
    set f [open $deck]; set text [read $f]; close $f
    set cost 0
    foreach {- path} [regexp -all -inline -line {^\.include\s+"([^"]+\.rc\.spice)"} $text] {
        set cell [file rootname [file rootname [file tail $path]]]
        set n [llength [regexp -all -inline -line "^X\\S+\\s.*\\s$cell\$" $text]]
        set cost [expr {$cost + $n * [file size $path]}]
    }
    return $cost
}

# Run a list of decks, at most JOBS at once, costly ones first; returns a dict
# deck -> exit code.
proc zr::run_decks {decks jobs} {
    set weighted [lmap d $decks {list $d [zr::deck_cost $d]}]
    set queue [lmap x [lsort -integer -decreasing -index 1 $weighted] {lindex $x 0}]
    set running {}; set codes {}
    set ::zr::_done {}
    while {[llength $queue] || [dict size $running]} {
        while {[dict size $running] < $jobs && [llength $queue]} {
            set d [lindex $queue 0]; set queue [lrange $queue 1 end]
            set ch [zr::ngspice_open $d]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list zr::_deck_done $ch $d]
            dict set running $ch $d
        }
        if {![llength $::zr::_done]} { vwait ::zr::_done }
        foreach x $::zr::_done {
            lassign $x ch d code
            dict unset running $ch
            dict set codes $d $code
        }
        set ::zr::_done {}
    }
    return $codes
}
proc zr::_deck_done {ch d} {
    read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 2}]
    }
    lappend ::zr::_done [list $ch $d $code]
}

# Lines "R name value" that a deck echoed into its log, as a dict.
proc zr::read_results {deck} {
    set log [file rootname $deck].log
    set f [open $log]; set text [read $f]; close $f
    set res {}
    foreach {- k v} [regexp -all -inline -line {^R\s+(\S+)\s+(\S+)\s*$} $text] {
        if {![string is double -strict $v]} { error "$log: result $k is '$v' (measurement failed)" }
        dict set res $k $v
    }
    return $res
}

# ---- markdown tables: the report is read back by the checks ----------------
# Tables follow a line "### NAME"; returns a dict NAME -> list of row dicts.
proc zr::read_tables {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set tables {}; set name ""; set head {}
    foreach l $lines {
        if {[regexp {^###\s+(\S+)} $l -> n]} { set name $n; set head {}; dict set tables $name {}; continue }
        if {$name eq "" || ![string match |* $l]} {
            if {$head ne "" && ![string match |* $l]} { set name "" }
            continue
        }
        set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {$head eq ""} { set head $cells; continue }
        if {[regexp {^[-: ]+$} [join $cells ""]]} continue
        set row {}
        foreach h $head c $cells { dict set row $h $c }
        dict lappend tables $name $row
    }
    return $tables
}
proc zr::table_lines {head rows} {
    set out [list "| [join $head { | }] |" "|[string repeat ---| [llength $head]]"]
    foreach r $rows { lappend out "| [join $r { | }] |" }
    join $out \n
}
proc zr::fmt {v {digits 1}} { format %.${digits}f $v }
