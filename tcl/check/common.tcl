# tcl/check/common.tcl -- procedures shared by the simulation and view checks (gates 3, 4).
# Independent of the characterization code on purpose: own decks, own measurements,
# own Liberty reader (tcl/liberty/liberty.tcl).
source [file join [file dirname [info script]] .. env.tcl]
source [file join $zc::root spec corners.tcl]
source [file join $zc::root spec liberty.tcl]
source [file join $zc::root tcl liberty liberty.tcl]

namespace eval zck {
    variable faults 0
}

# set-up or tool error: exit 2
proc zck::die {msg} {
    puts stderr "error: $msg"
    exit 2
}

# record one fault (the check's finding), printed at once
proc zck::fault {msg} {
    variable faults
    incr faults
    puts "FAULT: $msg"
}

# exit with 1 if any fault was recorded, else 0
proc zck::finish {what} {
    variable faults
    if {$faults} {
        puts "$what: $faults fault(s)"
        exit 1
    }
    puts "$what: clean"
    exit 0
}

proc zck::read_file {path} {
    if {![file readable $path]} { zck::die "cannot read $path" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

proc zck::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# folder for generated files: $ZC_RUN when a test runs us, else build/check/SUB
proc zck::workdir {sub} {
    if {[info exists ::env(ZC_RUN)] && $::env(ZC_RUN) ne ""} {
        set d [file join $::env(ZC_RUN) $sub]
    } else {
        set d [zc::bdir check $sub]
    }
    file mkdir $d
    return [file normalize $d]
}

# parse "-opt value" pairs from ARGV into the dict DEFAULTS; the rest is returned
proc zck::options {argv defaults} {
    set rest {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string match -* $a] && [dict exists $defaults [string range $a 1 end]]} {
            dict set defaults [string range $a 1 end] [lindex $argv [incr i]]
        } else { lappend rest $a }
    }
    return [list $defaults $rest]
}

proc zck::corner {name} {
    if {![dict exists $zc::corners $name]} { zck::die "unknown corner $name (known: [dict keys $zc::corners])" }
    return [dict get $zc::corners $name]
}

# ---- netlists and models ---------------------------------------------------

# SPICE lines with '+' continuations joined
proc zck::spice_lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string match "+*" $l] && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else { lappend out $l }
    }
    return $out
}

proc zck::subckt_ports {file cell} {
    foreach l [zck::spice_lines [zck::read_file $file]] {
        set w [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] eq $cell} {
            return [lmap p [lrange $w 2 end] { if {[string first = $p] >= 0} continue; set p }]
        }
    }
    zck::die "no .subckt $cell in $file"
}

# input and output ports of a cell, from the port declarations of its Verilog model
proc zck::model_ports {cell} {
    set text [zck::read_file [file join $zc::root cells $cell model.v]]
    regsub -all {//[^\n]*} $text "" text
    set ins {}; set outs {}
    foreach {- dir name} [regexp -all -inline {\m(input|output)\s+(?:wire\s+)?([A-Za-z_][A-Za-z0-9_]*)} $text] {
        if {$dir eq "input"} { lappend ins $name } else { lappend outs $name }
    }
    if {![llength $ins] || ![llength $outs]} { zck::die "no ports found in the model of $cell" }
    return [list $ins $outs]
}

# default simulation netlist: the extracted R+C netlist
proc zck::rc_netlist {cell} { zc::bdir ext $cell $cell.rc.spice }

# .include lines of one corner's model section, read from the combined library where
# it lies (faster than .lib; same files)
proc zck::model_includes {models} {
    set lib [zc::kit libs.tech combined sky130.lib.spice]
    set dir [file dirname $lib]
    set in 0; set out {}
    foreach l [split [zck::read_file $lib] \n] {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".lib" && [lindex $w 1] eq $models} { set in 1; continue }
        if {$k eq ".endl" && $in} { set in 0; break }
        if {!$in} continue
        if {$k eq ".include" || $k eq ".inc"} {
            lappend out ".include [file join $dir [string trim [lindex $w 1] {"'}]]"
        } elseif {$k eq ".param"} { lappend out $l }
    }
    if {![llength $out]} { zck::die "no section '$models' in $lib" }
    return [join $out \n]
}

# run one ngspice deck in DIR (one thread); returns its stdout.  ALLOW: a regexp of error
# lines that are an answer, not a failure (a measurement that found no crossing).
proc zck::ngspice {dir deck {allow ""}} {
    zck::write_file [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    zck::write_file [file join $dir deck.sp] $deck
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.sp > ngspice.log 2>@1} err]
    cd $here
    set log [zck::read_file [file join $dir ngspice.log]]
    set errs [regexp -all -inline -line {^(?:Error|ERROR).*} $log]
    if {$allow ne ""} { set errs [lsearch -all -inline -not -regexp $errs $allow] }
    if {[llength $errs] || ($rc && $allow eq "")} {
        zck::die "ngspice failed in $dir: [expr {[llength $errs] ? [lindex $errs 0] : $err}]"
    }
    return $log
}

# A copy of NETLIST in DIR in which every capacitor of subckt CELL that joins two signal
# nets and is below FLOOR fF becomes a capacitor of the same value from each of its
# nodes to VGND.  Returns {path count}.
proc zck::ground_small_couplings {netlist cell floor dir} {
    set supplies {VGND VNB VPB VPWR}
    set out {}; set toground [dict create]; set n 0; set inside 0
    foreach l [split [zck::read_file $netlist] \n] {
        set w [regexp -all -inline {\S+} $l]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} { set inside [expr {[lindex $w 1] eq $cell}] }
        if {$inside && [string match c* $key] && [llength $w] == 4
                && [lindex $w 1] ni $supplies && [lindex $w 2] ni $supplies
                && [regexp -nocase {^([0-9.eE+-]+)f$} [lindex $w 3] -> v] && $v < $floor} {
            incr n
            foreach node [lrange $w 1 2] {
                dict set toground $node [expr {([dict exists $toground $node] ? [dict get $toground $node] : 0.0) + $v}]
            }
            continue
        }
        if {$inside && $key eq ".ends"} {
            set k 0
            dict for {node v} $toground { lappend out [format "Cgnd%d %s VGND %.6gf" [incr k] $node $v] }
            set inside 0
        }
        lappend out $l
    }
    set path [zck::write_file [file join $dir [file tail $netlist]] [join $out \n]]
    return [list $path $n]
}

# "name = value" lines printed by ngspice's meas/print -> dict (names in lower case)
proc zck::ngspice_values {log} {
    set d [dict create]
    foreach {- k v} [regexp -all -line -inline {^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $log] {
        dict set d [string tolower $k] $v
    }
    return $d
}

# every state of N inputs as lists of 0/1, first input most significant
proc zck::all_states {n} {
    set out {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set s {}
        for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { lappend s [expr {($v >> $b) & 1}] }
        lappend out $s
    }
    return $out
}

# Run the cell's Verilog model in Icarus for a list of input states; returns the list of
# output states (each a list of 0/1/x in the order of the model's outputs).
# MODEL: the model file (default cells/<cell>/model.v).
proc zck::run_model {cell states dir {model ""}} {
    lassign [zck::model_ports $cell] ins outs
    set tb "`timescale 1ns / 1ps\nmodule tb;\n"
    append tb "  reg [join $ins {, }];\n  wire [join $outs {, }];\n"
    append tb "  $cell dut ([join [lmap p [concat $ins $outs] { format .%s(%s) $p $p }] {, }]);\n"
    append tb "  initial begin\n"
    foreach s $states {
        foreach p $ins v $s { append tb "    $p = 1'b$v;\n" }
        append tb "    #1 \$display(\"out [join [lmap p $outs { string cat %b }] { }]\", [join $outs {, }]);\n"
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    zck::write_file [file join $dir tb.v] $tb
    if {$model eq ""} { set model [file join $zc::root cells $cell model.v] }
    if {[catch {exec iverilog -g2012 -o [file join $dir tb.vvp] [file join $dir tb.v] $model 2>@1} err]} {
        zck::die "iverilog failed: $err"
    }
    if {[catch {exec vvp -n [file join $dir tb.vvp]} log]} { zck::die "vvp failed: $log" }
    set res {}
    foreach {- o} [regexp -all -line -inline {^out (.*)$} $log] { lappend res $o }
    if {[llength $res] != [llength $states]} { zck::die "model gave [llength $res] results for [llength $states] states" }
    return $res
}

# relative-or-absolute tolerance test: |a-b| <= max(rel*|ref|, abs).  Returns the used
# fraction of the allowed band (<= 1 within tolerance).
proc zck::band_use {got ref rel abs} {
    set lim [expr {max($rel * abs($ref), $abs)}]
    if {$lim <= 0} { return [expr {$got == $ref ? 0.0 : Inf}] }
    return [expr {abs($got - $ref) / $lim}]
}
