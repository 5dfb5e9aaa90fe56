# tcl/char/charlib.tcl -- shared procedures of zocarry's characterization and views.
# Sourced by characterize.tcl, liberty.tcl, verilog.tcl and lef.tcl.
source [file join [file dirname [file normalize [info script]]] .. env.tcl]
source [file join $zc::root spec corners.tcl]
source [file join $zc::root spec liberty.tcl]

namespace eval zc::char {
    variable power_pins {VGND VNB VPB VPWR}

    # Characterization settings (recorded in every results file and in the Liberty header).
    variable settings {
        cap_slew_index 2
        cap_load_index 2
        load_fixed {0.0005 0.0013 0.0034}
        load_points 7
        maxcap_corner ss_100C_1v60
        maxcap_probe {0.01 0.05}
        side_load 0.0034
        settle_fixed_ns 0.1
        settle_delay_factor 1.3
        probe_settle_ns 2.0
        settle_ns_per_pf 100.0
        settle_tolerance 0.02
        settle_current_ua 0.1
        settle_drift_ns 0.2
        drift_change 0.3
        drift_current_ua 1.0
        settle_factor 2.5
        fast_fixed_ns 0.015
        fast_divisor 3.0
        steps_per_edge 7
        maxcap_rounds 3
        maxcap_margin 0.99
        settle_retries 2
        solver klu
        coupling_floor_fF 0.001
    }
    # side_load: the output that is not being measured carries this load (pF); the
    #   sum stage hangs on the carry node, so the SUM delays depend on it.  3.4 fF is
    #   hd's third load index; a chained carry input (CI, CIN) is about 6.5 fF after
    #   layout, so in a ripple the SUM of a cell whose carry drives the next cell is
    #   somewhat slower than its table says.
    # load_fixed: the first load indices (hd's), so that 3.4 fF is an exact table point;
    #   the rest rise geometrically from there to the pin's max_capacitance.
    # solver: KLU, about 1.6 times as fast as ngspice's default on the extracted R+C
    #   networks (the same results to the printed digits).
    # coupling_floor_fF: coupling capacitors below this (fF) are simulated as the same
    #   capacitance to ground at both ends (characterize.tcl prepare_netlist): on the R+C
    #   netlist of the even cell that moves about 1150 of 1900 couplings, 0.35 fF in all,
    #   changes delays and transitions by 0.1 % or less and saves a third of the run time;
    #   0 simulates the netlist as extracted.
    # maxcap_probe: two loads (pF) at which the slow corner's output transition is
    #   simulated at the largest input slew; max_capacitance is the load where the
    #   worst transition reaches default_max_transition (secant steps).
    # settle_*: each edge's window is the input ramp + settle + settle_factor x (output
    #   transition per load) x (load + side load), settle = the larger of
    #   settle_delay_factor x the output's worst delay and the latest time at which the
    #   supply current of its cases is still above settle_current_ua, both at the smallest
    #   slew and load (a probe with probe_settle_ns windows), + settle_fixed;
    #   settle_ns_per_pf replaces the last term in the max_capacitance probes;
    #   settle_retries: points whose outputs (the timed one and the other) have not settled
    #   within settle_tolerance, or whose supply current at the end of an energy window is
    #   above settle_current_ua, are rerun with windows twice as long, at most this many
    #   times (then the run fails).
    # settle_current_ua: an edge's energy is complete when the supply current is back
    #   below this (uA).  A carry edge also flips SUM through the sum stage and the SUM
    #   inverter; the sum-stage node SN and the pull-up stack above it reach the rail
    #   0.3-0.5 ns after the timed output has settled, and windows sized from the timed
    #   output alone lost 0.1-0.25 fJ per edge.  0.1 uA leaves about 0.02 fJ of that
    #   approach (time constant ~0.1 ns).  A slower drift remains where an internal node
    #   of a transistor stack is left floating (it discharges by subthreshold current and
    #   its junction draws 0.01-0.08 uA from VPWR for nanoseconds, the most at ss 100 C):
    #   that is leakage-like and not waited for (0.05 uA is not reached within 2 ns at ss).
    #   In the odd cell such drifts reach 0.15 uA: a window also counts as settled when its
    #   end current is below drift_current_ua and changed by at most drift_change (relative)
    #   over the last settle_drift_ns (the edge's own decay, ~0.1 ns time constant, falls by
    #   86 % in 0.2 ns).  The end current is the mean over the last settle_drift_ns (and
    #   the one before): at the large steps of large loads the trapezoidal rule rings by
    #   +-0.1 uA around the true current.
    # maxcap_margin: max_capacitance is that load times this, rounded down to three
    #   digits, so that the table's own run at the slow corner stays within the limit.
    # fast_*, steps_per_edge: the time step (also the largest step) is 1/steps_per_edge of a
    #   lower bound of the output edge at that load, fast_fixed + (transition per load) /
    #   fast_divisor x load; 7 steps keep delays within 0.3 % and transitions within 1 % of
    #   a run with four times as many (measured on the even cell's R+C netlist).
    # cap_*: the input capacitances are measured at this slew and load index.
    # A cell's cell.tcl may override any of these for that cell (char {name value ...},
    # apply_cell_settings) and add batch_points, preselect and compact_states
    # (characterize.tcl says what they do); its results record the merged settings.
}

proc zc::char::setting {name} { variable settings; dict get $settings $name }
# A setting that only some cells' overrides give (cell.tcl char {...}), or DEFAULT.
proc zc::char::setting_or {name default} {
    variable settings
    expr {[dict exists $settings $name] ? [dict get $settings $name] : $default}
}
# The keys of a cell's `char` dict (cell.tcl) that are no characterization setting:
# reuse (mk/views.mk copies the committed results) is read by make, not here.
namespace eval zc::char { variable char_nonsettings {reuse} }
# Merge CELL's own settings (cell.tcl: char {name value ...}) over the settings, for the
# one cell a characterization process runs; the merged settings are what the results
# record.  A cell without `char` leaves the settings as they are.
proc zc::char::apply_cell_settings {cell} {
    variable settings; variable char_nonsettings
    set info [cell_info $cell]
    if {![dict exists $info char]} return
    dict for {k v} [dict get $info char] {
        if {$k in $char_nonsettings} continue
        dict set settings $k $v
    }
}
# A cell's inputs, outputs (Liberty functions) and footprint: cells/<cell>/cell.tcl.
# The library's cells (zc::cells) and the drawn ones (zc::drawn), whose views are
# being built.
proc zc::char::cell_info {cell} {
    if {$cell ni $zc::cells && $cell ni $zc::drawn} { error "unknown cell '$cell' (the cell list: $zc::cells; drawn: $zc::drawn)" }
    zc::cell $cell
}
# Is STATE (dict pin -> 0/1 of every input) one the cell leaves undefined (cell.tcl:
# undefined {FUNCTION})?  Such states are left out of every case, leakage state and
# function check.  A cell without the key has none.
proc zc::char::undefined {cell state} {
    set info [cell_info $cell]
    if {![dict exists $info undefined]} { return 0 }
    eval_function [dict get $info undefined] $state
}
# Every input state of CELL that is defined, in binary order.
proc zc::char::defined_states {cell} {
    set info [cell_info $cell]
    set all [all_states [inputs $cell]]
    if {![dict exists $info undefined]} { return $all }
    lmap st $all { if {[undefined $cell $st]} continue; set st }
}
# An input pin's own max_transition (cell.tcl: pins {PIN {max_transition NS}}), or "".
proc zc::char::pin_max_transition {cell pin} {
    set info [cell_info $cell]
    if {[dict exists $info pins $pin max_transition]} { return [dict get $info pins $pin max_transition] }
    return ""
}
proc zc::char::inputs {cell} { dict get [cell_info $cell] inputs }
proc zc::char::outputs {cell} { dict keys [dict get [cell_info $cell] outputs] }
proc zc::char::function {cell out} { dict get [cell_info $cell] outputs $out }
proc zc::char::corner {name} {
    if {![dict exists $zc::corners $name]} { error "unknown corner '$name' (known: [dict keys $zc::corners])" }
    dict get $zc::corners $name
}
proc zc::char::lib {key} { dict get $zc::liberty $key }

# Evaluate a Liberty function string for STATE (dict pin -> 0/1).
proc zc::char::eval_function {fn state} {
    set e [string map {& " && " | " || "} $fn]
    set e [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$s(\1)}]
    array set s $state
    expr $e
}

# Every input state as a dict, in binary order of the pin list (first pin most significant).
proc zc::char::all_states {pins} {
    set n [llength $pins]
    set states {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set st {}
        for {set b 0} {$b < $n} {incr b} {
            dict set st [lindex $pins $b] [expr {($k >> ($n - 1 - $b)) & 1}]
        }
        lappend states $st
    }
    return $states
}

# Liberty "when" string of a state: !A&B&CI
proc zc::char::when {state} {
    set terms {}
    dict for {p v} $state { lappend terms [expr {$v ? $p : "!$p"}] }
    join $terms &
}

# Side states of arc IN -> OUT that make OUT follow IN: list of {state sense}
# with sense pos (OUT rises when IN rises) or neg.
proc zc::char::sensitising {cell in out} {
    set side [lsearch -all -inline -not -exact [inputs $cell] $in]
    set fn [function $cell $out]
    set hasundef [dict exists [cell_info $cell] undefined]
    set result {}
    foreach st [all_states $side] {
        # a side state that is undefined with the input at 0 or at 1 sensitises nothing
        if {$hasundef && ([undefined $cell [dict merge $st [list $in 0]]] || [undefined $cell [dict merge $st [list $in 1]]])} continue
        set y0 [eval_function $fn [dict merge $st [list $in 0]]]
        set y1 [eval_function $fn [dict merge $st [list $in 1]]]
        if {$y0 != $y1} { lappend result [list $st [expr {$y1 ? "pos" : "neg"}]] }
    }
    return $result
}

# SDF condition of a state, as sdf_cond and a Verilog specify `if` take it:
# A == 1'b0 && CI == 1'b1
proc zc::char::sdf_cond {state} {
    set terms {}
    dict for {p v} $state { lappend terms "$p == 1'b$v" }
    join $terms " && "
}

# The timing arcs of IN -> OUT as the Liberty holds them: list of dicts
#   {when WHEN sense pos|neg states {STATE ...}}.
# An arc whose sense is the same in every side state that sensitises it is one unate
# arc (when ""), its tables the worst over those states; an arc whose sense depends on
# the side inputs (with them fixed every arc of a static cell is unate) is split into
# one unate arc per sensitising state, conditioned on it (`when`, `sdf_cond`).
proc zc::char::arc_groups {cell in out} {
    set sc [sensitising $cell $in $out]
    set senses [lsort -unique [lmap c $sc {lindex $c 1}]]
    if {[llength $senses] == 1} {
        return [list [dict create when "" sense $senses states [lmap c $sc {lindex $c 0}]]]
    }
    lmap c $sc {
        lassign $c st sense
        dict create when [when $st] sense $sense states [list $st]
    }
}

proc zc::char::timing_sense {cell in out} {
    set senses [lsort -unique [lmap c [sensitising $cell $in $out] {lindex $c 1}]]
    switch -- $senses {
        pos { return positive_unate }
        neg { return negative_unate }
        default { return non_unate }
    }
}

# Load axis (pF) of an output whose max_capacitance is MAXCAP.
proc zc::char::load_index {maxcap} {
    set fixed [setting load_fixed]
    set n [setting load_points]
    set last [lindex $fixed end]
    set steps [expr {$n - [llength $fixed]}]
    if {$maxcap <= $last * 1.5} { error "max_capacitance $maxcap pF is too small for the load axis" }
    set ratio [expr {pow($maxcap / $last, 1.0 / $steps)}]
    set axis $fixed
    for {set k 1} {$k < $steps} {incr k} {
        lappend axis [format %.7f [expr {$last * pow($ratio, $k)}]]
    }
    lappend axis $maxcap
    return $axis
}

# The model section of the combined library as absolute .include lines (tool-facts:
# much faster than .lib), with the section's .param lines.
proc zc::char::model_lines {section} {
    set libfile [zc::kit libs.tech combined sky130.lib.spice]
    set dir [file dirname $libfile]
    set f [open $libfile]; set text [read $f]; close $f
    set inside 0; set lines {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$section\$" $t]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp -nocase "^\\.endl" $t]} { return $lines }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $t -> inc]} {
            lappend lines ".include \"[file join $dir $inc]\""
        } elseif {[regexp -nocase {^\.param\s} $t]} {
            lappend lines $t
        }
    }
    error "model section '$section' not found in $libfile"
}

# Port list of subckt CELL in a SPICE netlist (continuation lines joined).
proc zc::char::subckt_ports {netlist cell} {
    set f [open $netlist]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            return [lmap w $rest {if {[string match *=* $w]} continue; set w}]
        }
    }
    error "no .subckt $cell in $netlist"
}

# Write DECK into DIR beside a one-thread .spiceinit, run ngspice in batch mode,
# return its standard output.
proc zc::char::run_ngspice {dir deck} {
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $f
    set f [open [file join $dir deck.sp] w]; puts -nonewline $f $deck; close $f
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.sp > ngspice.out 2> ngspice.err} msg]
    cd $here
    set f [open [file join $dir ngspice.out]]; set out [read $f]; close $f
    if {$rc} {
        set f [open [file join $dir ngspice.err]]; set err [read $f]; close $f
        error "ngspice failed in $dir: $msg\n[string range $err 0 2000]"
    }
    return $out
}

# "name = value" lines printed by meas / print, as a dict.
proc zc::char::parse_values {out} {
    set d {}
    foreach line [split $out \n] {
        if {[regexp {^\s*(m[0-9a-z_]+)\s+=\s+([-+0-9.eE]+)} $line -> k v]} { dict set d $k $v }
    }
    return $d
}

# Fixed number formats: results keep 7 significant digits (what ngspice's meas prints).
proc zc::char::num {x} { format %.6e $x }

# Results of one cell at one corner.
proc zc::char::results_file {corner cell} { file join $zc::build char $corner $cell.tcl }
proc zc::char::read_results {file} {
    set f [open $file]; set text [read $f]; close $f
    set d {}
    set entry ""
    foreach line [split $text \n] {
        if {$entry eq "" && ([string match "#*" $line] || [string trim $line] eq "")} continue
        append entry $line \n
        if {![info complete $entry]} continue
        dict set d {*}$entry
        set entry ""
    }
    return $d
}

# The files a cell's characterization results depend on, relative to the project root
# (sorted): its layout script and description, the layout library, the extraction
# script and the script it sources, the characterizer and the corner and Liberty specs.
# Not the extracted netlist: Magic's extraction order varies between fresh builds.
proc zc::char::sources_files {cell} {
    lsort [list cells/$cell/layout.tcl cells/$cell/cell.tcl tcl/magic/stdcell.tcl \
        tcl/signoff/extract.tcl tcl/signoff/common.tcl tcl/char/characterize.tcl \
        tcl/char/charlib.tcl spec/corners.tcl spec/liberty.tcl]
}
# sha1 over those files: the sha1 of the `sha1sum`-style list "SHA1  PATH" of each (sorted
# paths relative to the root), where the cell's cell.tcl counts as its description
# without comments and without the entries only the checks read (check_entries: the
# independent bench's settings, the extracted simulation's and the damaged copies'),
# i.e. what zc::cell gives less those.
proc zc::char::sources_hash {cell} {
    set here [pwd]
    cd $zc::root
    set rc [catch {
        set list {}
        foreach f [sources_files $cell] {
            if {$f eq "cells/$cell/cell.tcl"} {
                set h [lindex [exec sha1sum << [dict remove [zc::cell $cell] {*}$zc::check_entries]] 0]
            } else {
                set h [lindex [exec sha1sum $f] 0]
            }
            lappend list "$h  $f"
        }
        set h [lindex [exec sha1sum << "[join $list \n]\n"] 0]
    } err]
    cd $here
    if {$rc} { error "sources_hash $cell: $err" }
    return $h
}

# Cells (of every cell with a layout) whose cell.tcl says char {... reuse 1}: their
# characterization results are committed (cells/<cell>/<cell>__*.char.tcl) and copied
# by mk/views.mk while their sources hash is current (tcl/char/reuse.tcl).
proc zc::char::reuse_cells {} {
    set out {}
    foreach c [zc::layouts] {
        set info [zc::cell $c]
        if {[dict exists $info char reuse] && [dict get $info char reuse]} { lappend out $c }
    }
    return $out
}
