# tcl/signoff/extract.tcl -- Magic extraction of one cell.
#   tclsh tcl/signoff/extract.tcl MODE LAYOUT CELL OUTDIR
#   MODE    lvs (devices only) | c (devices + C with coupling) | rc (R + C, for simulation)
#   LAYOUT  a .mag (copied into OUTDIR first: Magic writes .ext beside it) or a .gds
# Writes OUTDIR/CELL.MODE.spice: a subckt named CELL, ports in the cell's port order
# (the hand schematic's for our cells, the kit SPICE's for kit cells).
# rc: Magic's raw extresist netlist counts coupling capacitance twice (Magic issue
# #550), so the R network is kept and the capacitors are rebuilt from the C-only
# extraction; the totals of both are printed and must agree within 2 %.
#   tclsh tcl/signoff/extract.tcl check C_NETLIST RC_NETLIST
# runs only that comparison (so::cap_agreement, common.tcl) on two netlists made
# before (no kit, no Magic); both must hold one .subckt of the same name.
# Exit: 0 written (check: agree), 1 rc/c totals disagree, 2 tool or set-up error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]

set usage "usage: tclsh tcl/signoff/extract.tcl lvs|c|rc LAYOUT CELL OUTDIR | check C_NETLIST RC_NETLIST"
if {[lindex $argv 0] eq "check"} {
    if {[llength $argv] != 3} { puts stderr $usage; exit 2 }
    lassign $argv - cnet rcnet
    foreach f [list $cnet $rcnet] { if {![file readable $f]} { so::die "cannot read $f" } }
    lassign [so::netlist_caps [so::read_file $cnet] $cnet] cname tc nc
    lassign [so::netlist_caps [so::read_file $rcnet] $rcnet] rname trc nrc
    if {$cname ne $rname} { so::die "subckt $cname in $cnet, $rname in $rcnet" }
    puts "check: $cname c-only $nc capacitors ($cnet), rc $nrc capacitors ($rcnet)"
    exit [so::cap_agreement $tc $trc]
}
if {[llength $argv] != 4} { puts stderr $usage; exit 2 }
lassign $argv mode layout cell outdir
if {$mode ni {lvs c rc}} { puts stderr $usage; exit 2 }
zc::require_kit
set layout [file normalize $layout]
set outdir [file normalize $outdir]
if {![file readable $layout]} { so::die "no layout $layout" }
set ext [string tolower [file extension $layout]]
if {$ext ni {.mag .gds}} { so::die "layout must be .mag or .gds: $layout" }

# each mode in its own folder: runs of different modes never share .ext files
set work [file join $outdir work $cell.$mode]
file delete -force $work
file mkdir $work

if {$ext eq ".mag"} {
    file copy $layout [file join $work $cell.mag]
    set load "load $cell"
} else {
    set load "gds read [list $layout]\n    load $cell"
}

set c_only {
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o c.spice
}
set body "    $load\n    select top cell\n"
switch $mode {
    lvs {
        append body {
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice -o lvs.spice
        }
    }
    c { append body $c_only }
    rc {
        append body $c_only {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice cthresh 0 rthresh 0
    ext2spice extresist on
    ext2spice -o raw_rc.spice
        }
    }
}
set t0 [clock milliseconds]
set code [so::magic $work extract $body]
if {$code != 0} { so::die "magic exited $code, see $work/extract.log" }

# ---- netlist post-processing ----------------------------------------------

# Ports of the extracted subckt in the reference order; extra ports go last.
proc order_ports {cell got} {
    set ref [so::ref_ports $cell]
    if {$ref eq ""} { return $got }
    set out {}
    foreach p $ref {
        if {$p in $got} { lappend out $p } else { puts "warning: port $p of $cell is missing from the layout" }
    }
    foreach p $got {
        if {$p ni $out} { puts "warning: layout port $p is not a port of the reference $cell"; lappend out $p }
    }
    return $out
}

# Split joined SPICE lines into {subckt-ports elements caps}: elements are
# non-capacitor lines inside the subckt, caps are {a b farads} triples.
proc parse_netlist {text cell} {
    set ports {}; set elems {}; set caps {}
    set found 0
    foreach l [so::spice_lines $text] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] == 0 || [string match "\\**" [lindex $w 0]]} continue
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} {
            if {[lindex $w 1] ne $cell} { so::die "extracted subckt is [lindex $w 1], not $cell" }
            set found 1
            foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend ports $p } }
        } elseif {$key eq ".ends" || $key eq ".end"} {
            continue
        } elseif {[string match c* $key]} {
            lappend caps [list [lindex $w 1] [lindex $w 2] [so::spice_value [lindex $w 3]]]
        } else {
            lappend elems $l
        }
    }
    if {!$found} { so::die "no .subckt $cell in the extracted netlist" }
    return [list $ports $elems $caps]
}

proc cap_total {caps} {
    set s 0.0
    foreach c $caps { set s [expr {$s + [lindex $c 2]}] }
    return $s
}

# Net name as extresist spells it: drop Magic's '#' of generated names.
proc rc_base {node} {
    if {[regexp {^(.*)\.[tn][0-9]+$} $node -> base]} { set node $base }
    return [string map {# ""} $node]
}

# Rebuild the capacitors of the raw extresist netlist from the C-only ones.
# Each C-only capacitor between nets a and b is spread over the R-network
# nodes of a (and of b), weighted by the capacitance extresist put on each node,
# so the RC distribution is extresist's but the total is the C-only one.
proc rebuild_caps {ccaps relems rcaps} {
    # R-network nodes per net: every terminal of a resistor or device line
    set nodes [dict create]
    foreach l $relems {
        set w [regexp -all -inline {\S+} $l]
        switch -glob -- [string tolower [lindex $w 0]] {
            r* - d* { set terms [lrange $w 1 2] }
            x* {
                set terms {}
                foreach t [lrange $w 1 end] {
                    if {[string first = $t] >= 0} break
                    lappend terms $t
                }
                set terms [lrange $terms 0 end-1] ;# the last word is the model
            }
            default { set terms {} }
        }
        foreach t $terms { dict set nodes [rc_base $t] $t 0.0 }
    }
    # weights: extresist's capacitance on each node
    foreach c $rcaps {
        lassign $c a b v
        foreach n [list $a $b] {
            set base [rc_base $n]
            if {![dict exists $nodes $base]} { dict set nodes $base $n 0.0 }
            dict set nodes $base $n [expr {[dict get $nodes $base $n] + $v}]
        }
    }
    # net -> list of {node fraction}; anchor = the node with the largest share
    set share [dict create]
    dict for {base nd} $nodes {
        set sum 0.0
        dict for {n v} $nd { set sum [expr {$sum + $v}] }
        set k [dict size $nd]
        set list {}
        dict for {n v} $nd {
            lappend list [list $n [expr {$sum > 0 ? $v / $sum : 1.0 / $k}]]
        }
        dict set share $base [lsort -real -decreasing -index 1 $list]
    }
    set out {}
    foreach c $ccaps {
        lassign $c a b v
        if {$v <= 0} continue
        set sides {}
        foreach n [list $a $b] {
            set base [rc_base $n]
            if {![dict exists $share $base]} {
                puts "warning: net $n of the C-only netlist has no node in the R network"
                dict set share $base [list [list $base 1.0]]
            }
            lappend sides [dict get $share $base]
        }
        lassign $sides sa sb
        set anchor_a [lindex $sa 0 0]; set anchor_b [lindex $sb 0 0]
        # half spread over a's nodes (to b's anchor), half over b's (to a's anchor)
        foreach {spread anchor} [list $sa $anchor_b $sb $anchor_a] {
            foreach p $spread {
                lassign $p n f
                set part [expr {0.5 * $v * $f}]
                if {$part > 0} { lappend out [list $n $anchor $part] }
            }
        }
    }
    # merge parallel pieces between the same two nodes
    set merged [dict create]
    foreach c $out {
        lassign $c a b v
        set key [lsort [list $a $b]]
        if {[dict exists $merged $key]} { set v [expr {$v + [dict get $merged $key]}] }
        dict set merged $key $v
    }
    set caps {}
    dict for {k v} $merged { lappend caps [list {*}$k $v] }
    return $caps
}

proc write_subckt {path cell ports elems caps header} {
    set f [open $path w]
    puts $f "* $cell -- $header"
    puts $f "* written by tcl/signoff/extract.tcl; do not edit"
    puts $f ".subckt $cell $ports"
    foreach l $elems { puts $f $l }
    set i 0
    foreach c $caps {
        lassign $c a b v
        puts $f [format "C%d %s %s %.6gf" $i $a $b [expr {$v * 1e15}]]
        incr i
    }
    puts $f ".ends $cell"
    close $f
}

file mkdir $outdir
set target [file join $outdir $cell.$mode.spice]
file delete -force $target
set status 0
switch $mode {
    lvs {
        lassign [parse_netlist [so::read_file $work/lvs.spice] $cell] ports elems caps
        write_subckt $target $cell [order_ports $cell $ports] $elems $caps "devices only (LVS)"
        puts "extract lvs: $cell [llength $elems] devices"
    }
    c {
        lassign [parse_netlist [so::read_file $work/c.spice] $cell] ports elems caps
        write_subckt $target $cell [order_ports $cell $ports] $elems $caps "devices + C with coupling"
        puts [format "extract c: %s %d devices, %d capacitors, total C %.3f fF" \
                  $cell [llength $elems] [llength $caps] [expr {[cap_total $caps] * 1e15}]]
    }
    rc {
        lassign [parse_netlist [so::read_file $work/c.spice] $cell] cports celems ccaps
        lassign [parse_netlist [so::read_file $work/raw_rc.spice] $cell] rports relems rcaps
        set ndev_c 0; set ndev_rc 0; set nres 0
        foreach l $celems { if {[string match -nocase {[xmd]*} $l]} { incr ndev_c } }
        foreach l $relems {
            if {[string match -nocase {[xmd]*} $l]} { incr ndev_rc }
            if {[string match -nocase r* $l]} { incr nres }
        }
        if {$ndev_c != $ndev_rc} { so::die "rc netlist has $ndev_rc devices, c netlist $ndev_c" }
        set caps [rebuild_caps $ccaps $relems $rcaps]
        set tc [cap_total $ccaps]; set traw [cap_total $rcaps]; set trc [cap_total $caps]
        # the ports are those of the C-only subckt: the same nets, spelt as the R network's nodes
        set ports {}
        foreach p [order_ports $cell $cports] { lappend ports [string map {# ""} $p] }
        # every port must reach the R network, or the subckt would leave it floating
        set used [dict create]
        foreach l $relems { foreach t [lrange [regexp -all -inline {\S+} $l] 1 end] { dict set used $t 1 } }
        foreach p $ports {
            if {![dict exists $used $p]} { so::die "port $p has no node in the R network of $cell" }
        }
        write_subckt $target $cell $ports $relems $caps \
            "R + C for simulation (extresist R network, C-only capacitance)"
        puts [format "extract rc: %s %d devices, %d resistors, %d capacitors" $cell $ndev_rc $nres [llength $caps]]
        set status [so::cap_agreement $tc $trc [format " (raw extresist %.3f fF)" [expr {$traw * 1e15}]]]
    }
}
puts [format "wrote %s (%.1f s)" $target [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit $status
