# tcl/check/arcsim.tcl -- gate 4.4/4.5 bench: simulates the listed arcs, the input pin
# capacitances and the leakage state(s) of a cell, independently of the characterization.
#   tclsh tcl/check/arcsim.tcl ?-netlist FILE? ?-model FILE? ?-full 1? ?-jobs N? ?-set {KEY VALUE ...}? CELL CORNER OUT
# (-set: bench settings over the cell's, for experiments)
# Each transient holds many copies of the cell side by side, each with its own supply
# source and its own stimulus (no alter loops), and each with ONE input edge, so that
# every edge starts from the DC operating point of the state before it:
#   - arc copies: per arc (bench/check/arcs.tcl; `all`: every input -> output pair the
#     model shows sensitised), per side-input state that sensitises it and per check point
#     (slew, load), a pair: the input rises in one copy, falls in the other; delay 50-50 %
#     from the input edge to the output edge, transition 20-80 %, internal energy = charge
#     from the copy's own supply over the edge window (less the settled leakage current
#     times the window) x VDD, minus 1/2 C V^2 of each output load that switched;
#   - capacitance copies: per input and side state, a pair with a slow ramp (0.5 ns full
#     swing) up, and down; the charge the input source delivers until all settles / VDD;
#   - leakage copies: inputs held in one state each; VDD x supply current at the end.
# Sensitisation and the output edge directions come from running the Verilog model
# (-model: another model file, for the tests).  An input state for which the model gives
# an output x (a state the cell is not meant to see, such as P = G = 1 in a bit of a
# Manchester section) is never simulated: a side state is an arc's state only when the
# model defines every output before and after the edge, and a capacitance state only
# when both of its input states are defined.  A delay is written only when the output
# crossed within the window after the input edge it is timed from (between that edge
# and the end of the window): else the netlist does not do what the model says and the
# bench stops with exit 1, writing nothing.
# Cost settings (bench/check/arcs.tcl, bench_defaults, and the cell's `bench` entry):
#   - search P: every sensitising state is simulated at point P only; at every other
#     point each arc gets only the states that came within `keep` bench limits (5 % or
#     2 ps) of that arc's worst at P, for any of its delays and transitions (the bench
#     finds its own worst states); -full 1 simulates every state at every point (to test
#     that selection).  Without `search` every state runs at every point;
#   - batch N: at most N copies per ngspice deck (memory); -jobs J runs J decks at once;
#   - window, maxstep, coupling_floor, solver: per deck group (arc, cap) and corner.
# The end of every arc copy's window is checked: every output within settle_band x VDD
# of its rail and the supply current within settle_ua of the current 0.2 ns before
# (a copy whose window is too short for its edge stops the bench: exit 1, nothing written).
# OUT is a Tcl dict (read by arcref.tcl / arccheck.tcl): arcs (the list of {related pin}),
# minmax, points, side_load, runs (one record per arc copy, with its arc), caps, leakage
# (the first state), leakages (every state), settings, cost (per deck: copies, seconds,
# CPU seconds, peak memory).
# Exit: 0 written, 1 a delay outside its window or an edge not settled, 2 tool error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]
source [file join $zc::root bench check arcs.tcl]

lassign [zck::options $argv {netlist "" model "" full 0 jobs 1 set ""}] opt rest
if {[llength $rest] != 3} { zck::die "usage: arcsim.tcl ?-netlist FILE? ?-model FILE? ?-full 1? ?-jobs N? ?-set {KEY VALUE ...}? CELL CORNER OUT" }
lassign $rest cell cname out
zc::require_kit
set netlist [dict get $opt netlist]
if {$netlist eq ""} { set netlist [zck::rc_netlist $cell] }
set netlist [file normalize $netlist]
if {![dict exists $zck::bench $cell]} { zck::die "no bench set-up for $cell in bench/check/arcs.tcl" }
set cfg [dict merge $zck::bench_defaults [dict get $zck::bench $cell] [dict get $opt set]]
set c [zck::corner $cname]
set vdd [dict get $c vdd]
set work [zck::workdir arcsim/$cell.$cname]
# a setting that may be given per deck group (arc, cap) and per corner
proc setting {key {group ""}} {
    global cfg cname
    set group [regsub {\.r[0-9]+$} $group ""]
    if {$group eq "arc2"} { set group arc }
    set v [dict get $cfg $key]
    # (a list that is no dict, such as three point indices, is the value itself)
    if {$group ne "" && [llength $v] > 1 && ![catch {dict exists $v $group} e] && $e} { set v [dict get $v $group] }
    if {[llength $v] > 1 && ![catch {dict exists $v $cname} e] && $e} { set v [dict get $v $cname] }
    return $v
}

lassign [zck::model_ports $cell] ins outs
set states [zck::all_states [llength $ins]]
set model_out [zck::run_model $cell $states $work [dict get $opt model]]
# output value of O for a state given as dict pin -> 0/1 (O "": every output)
proc model {state {o ""}} {
    global ins outs states model_out
    set v [lmap p $ins { dict get $state $p }]
    set r [lindex $model_out [lsearch -exact $states $v]]
    if {$o eq ""} { return $r }
    return [lindex $r [lsearch -exact $outs $o]]
}
# the model defines every output in STATE
proc defined {state} { expr {"x" ni [model $state]} }

# the side states of arc {IN OUT} that sensitise it, each a dict pin -> 0/1
proc sensitising {arc} {
    global ins
    lassign $arc arc_in arc_out
    set side_pins [lmap p $ins { if {$p eq $arc_in} continue; set p }]
    set res {}
    foreach sv [zck::all_states [llength $side_pins]] {
        set side [dict create]
        foreach p $side_pins b $sv { dict set side $p $b }
        set s0 [dict merge $side [list $arc_in 0]]; set s1 [dict merge $side [list $arc_in 1]]
        if {![defined $s0] || ![defined $s1]} continue
        if {[model $s0 $arc_out] eq [model $s1 $arc_out]} continue
        lappend res $side
    }
    return $res
}

set arcs [dict get $cfg arcs]
if {$arcs eq "all"} {
    set arcs {}
    foreach i $ins { foreach o $outs { if {[llength [sensitising [list $i $o]]]} { lappend arcs [list $i $o] } } }
}
foreach arc $arcs {
    lassign $arc arc_in arc_out
    if {$arc_in ni $ins || $arc_out ni $outs} { zck::die "$cell: arc $arc_in -> $arc_out is not input -> output of the model" }
}
if {[lrange [dict get $cfg minmax] 0 1] ni $arcs} { zck::die "$cell: minmax arc [dict get $cfg minmax] is not among the arcs" }
set points [dict get $cfg points]
set search [dict get $cfg search]
if {$search ne "" && ($search < 0 || $search >= [llength $points])} { zck::die "$cell: search point $search is not a point" }
if {[dict get $opt full]} { set search "" }
# leakage: one state (a dict) or a list of states
set lk_states [dict get $cfg leakage]
if {[llength [lindex $lk_states 0]] == 1} { set lk_states [list $lk_states] }
foreach st $lk_states { if {![defined $st]} { zck::die "$cell: leakage state $st is not defined by the model" } }

# the simulated netlist: as extracted, or with couplings below the floor grounded
set simnet $netlist
if {[setting coupling_floor] > 0} {
    set simnet [lindex [zck::ground_small_couplings $netlist $cell [setting coupling_floor] [file join $work netlist]] 0]
}
# merge_caps: the bench ties VPB to VPWR and VNB to VGND; capacitors of the cell between
# the same two nets (so tied) become one of their sum (the same circuit, fewer elements)
if {[setting merge_caps]} {
    set lines {}; set merged [dict create]; set inside 0; set nin 0
    foreach l [split [zck::read_file $simnet] \n] {
        set w [regexp -all -inline {\S+} $l]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} { set inside [expr {[lindex $w 1] eq $cell}] }
        if {$inside && [string match c* $key] && [llength $w] == 4 && [regexp -nocase {^([0-9.eE+-]+)f$} [lindex $w 3] -> v]} {
            set ab [lsort [lmap n [lrange $w 1 2] { expr {$n eq "VPB" ? "VPWR" : $n eq "VNB" ? "VGND" : $n} }]]
            if {[lindex $ab 0] ne [lindex $ab 1]} { dict set merged $ab [expr {([dict exists $merged $ab] ? [dict get $merged $ab] : 0.0) + $v}] }
            incr nin
            continue
        }
        if {$inside && $key eq ".ends"} {
            set i 0
            dict for {ab v} $merged { lappend lines [format "Cm%d %s %s %.9gf" [incr i] {*}$ab $v] }
            set inside 0
        }
        lappend lines $l
    }
    set simnet [zck::write_file [file join $work netlist merged.spice] [join $lines \n]]
}
set ports [zck::subckt_ports $simnet $cell]

# timing of every copy (ns): the edge at t_up, the window to t_end of its group
set t_up 0.1
set slow_ramp 0.5
# (a group arc.rN: the arc copies retried with their window 2^N times as long)
proc t_end {group} {
    global t_up
    set scale [expr {[regexp {\.r([0-9]+)$} $group -> n] ? 2 ** $n : 1}]
    expr {$t_up + $scale * [setting window [regsub {\.r[0-9]+$} $group ""]]}
}
set head "[zck::model_includes [dict get $c models]]\n.include $simnet\n"
# every copy: k -> {group text meas save}
set copies [dict create]
proc add_meas {k text} { upvar #0 copies cs; dict set cs $k meas "[dict get $cs $k meas]$text\n" }
# engine runs: one transient of copy K (to TEND ns, steps of at most MAXSTEP) and its
# measurement lines (control-mode meas)
proc add_run {k tend maxstep text {before ""}} {
    upvar #0 copies cs
    dict set cs $k runs [concat [dict get $cs $k runs] [list [list $tend $maxstep $text $before]]]
}
# the engine-runs charge meter of source SRC: a current-controlled source that copies the
# source's current into 1 pF (with 10 MOhm across it, so that the DC operating point
# exists): the charge comes out of the integrator's own formula, exact to its time steps
# (a trapezoid over the saved points of the current is not, at the coarse steps that
# settling allows)
set meter_c 1e-12
set meter_r 1e7
proc meter {src} { string cat qm_ [string tolower $src] }
# charge (C) through source SRC of a window of W ns from the meter's readings M0, M1
proc meter_charge {m0 m1 w} {
    global meter_c meter_r
    expr {$meter_c * ($m1 - $m0) + 0.5 * ($m0 + $m1) / $meter_r * $w * 1e-9}
}
# a setting given per point (a list of one value per point) at point index PI
proc per_point {v pi} {
    global points
    expr {[llength $v] == [llength $points] && [llength $points] > 1 ? [lindex $v $pi] : $v}
}
# one copy in deck GROUP: K name, INPUTS dict pin -> PWL text, LOADS dict output -> F;
# SAVE the vectors its measurements read
proc add_copy {group k inputs loads save tend} {
    global ports ins outs cell vdd
    upvar #0 copies cs
    set deck ""
    append deck "Vdd_$k vdd_$k 0 $vdd\n"
    foreach p $ins { append deck "Vi_${k}_$p i_${k}_$p 0 [dict get $inputs $p]\n" }
    set conn [lmap p $ports {
        switch -- $p {
            VPWR - VPB { set _ vdd_$k }
            VGND - VNB { set _ 0 }
            default {
                if {$p in $ins} { set _ i_${k}_$p } elseif {$p in $outs} { set _ o_${k}_$p } else { zck::die "unknown port $p" }
            }
        }
    }]
    append deck "X_$k [join $conn] $cell\n"
    foreach o $outs { append deck "Cl_${k}_$o o_${k}_$o 0 [dict get $loads $o]\n" }
    dict set cs $k [dict create group $group text $deck meas "" save $save inputs $inputs loads $loads tend $tend runs {}]
}
# one edge at t_up: up (0 -> V) or down (V -> 0), from the DC state before it
proc ramp {slew_full v dir} {
    global t_up
    lassign [expr {$dir eq "up" ? [list 0 $v] : [list $v 0]}] a b
    format "PWL(0 %g %gn %g %gn %g)" $a $t_up $a [expr {$t_up + $slew_full}] $b
}
proc level {b} { global vdd; format "DC %g" [expr {$b ? $vdd : 0}] }

set vh [expr {0.5 * $vdd}]; set v20 [expr {0.2 * $vdd}]; set v80 [expr {0.8 * $vdd}]
set arc_copies {}
set k 0
# the copies of arc {IN OUT} in side state SIDE at point index PI, into GROUP
# (engine runs, a retry: TIMED the copy pair whose timing runs stand, {up K dn K}; this
# pair then has its energy runs only)
proc add_arc_copy {arc side pi group {scale 1} {timed ""}} {
    global ins outs points k arc_copies vdd vh v20 v80 t_up
    lassign $arc arc_in arc_out
    set s0 [dict merge $side [list $arc_in 0]]; set s1 [dict merge $side [list $arc_in 1]]
    set sense [expr {[model $s1 $arc_out] ? "positive" : "negative"}]
    # does another output switch in this state?
    set others [lmap o $outs { if {$o eq $arc_out || [model $s0 $o] eq [model $s1 $o]} continue; set o }]
    lassign [lindex $points $pi] slew load
    set loads [dict create]
    foreach o $outs { dict set loads $o [expr {$o eq $arc_out ? $load : $zck::side_load}]p }
    set runs [expr {[setting engine] eq "runs"}]
    # engine copies: one window for the edge and its energy; engine runs: a timing run
    # (window arc, steps maxstep arc of the point) and an energy run (window energy, steps
    # maxstep energy, the supply charge by its meter); retries scale the energy window
    if {$runs} {
        set tt [expr {$t_up + [setting window $group]}]
        set te [expr {$t_up + $scale * [setting window energy]}]
    } else {
        set te [expr {$t_up + $scale * [setting window $group]}]
        set tt $te
    }
    # the output rises after the input edge of the same direction if positive
    set ks {}
    foreach dir {up dn} {
        incr k
        dict set ks $dir $k
        set inputs [dict create]
        foreach p $ins { dict set inputs $p [expr {$p eq $arc_in ? [ramp [expr {$slew / 0.6}] $vdd $dir] : [level [dict get $side $p]]}] }
        set ni i_${k}_$arc_in; set no o_${k}_$arc_out
        add_copy $group $k $inputs $loads [concat v($ni) [lmap o $outs { string cat v(o_${k}_$o) }] i(Vdd_$k)] $te
        set oe [expr {($dir eq "up") == ($sense eq "positive") ? "rise" : "fall"}]
        set ie [expr {$dir eq "up" ? "rise" : "fall"}]
        dict set ks out_$dir $oe
        dict set ks final_$dir [model [expr {$dir eq "up" ? $s1 : $s0}]]
        if {$runs} {
            dict set ks timed_$dir [expr {$timed eq "" ? $k : [dict get $timed $dir]}]
            set ni i_$arc_in; set no o_$arc_out
            set m "meas tran a${k}_d trig v($ni) val=$vh $ie=1 targ v($no) val=$vh $oe=1\n"
            if {$oe eq "rise"} {
                append m "meas tran a${k}_t trig v($no) val=$v20 rise=1 targ v($no) val=$v80 rise=1\n"
            } else {
                append m "meas tran a${k}_t trig v($no) val=$v80 fall=1 targ v($no) val=$v20 fall=1\n"
            }
            # the timing run ends when the output has passed 80 % (20 %) of its swing:
            # nothing after that is measured (a wrong model's output that never gets
            # there runs to the end of the window and is refused below)
            set stop [expr {$oe eq "rise" ? "stop when v($no) > $v80" : "stop when v($no) < $v20"}]
            if {$timed eq ""} { add_run $k $tt [per_point [setting maxstep $group] $pi] $m $stop }
            set q [meter Vdd]
            set m "meas tran a${k}_m0 find v($q) at=[expr {$t_up - 0.05}]n\nmeas tran a${k}_m1 find v($q) at=[expr {$te - 0.05}]n\n"
            append m "meas tran a${k}_s find i(Vdd) at=[expr {$te - 0.06}]n\nmeas tran a${k}_p find i(Vdd) at=[expr {$te - 0.26}]n\n"
            foreach o $outs { append m "meas tran a${k}_e_$o find v(o_$o) at=[expr {$te - 0.01}]n\n" }
            # the leakage current of the state after the edge (its DC operating point):
            # what the supply current settles to, taken out of the window's charge
            set lv [expr {$dir eq "up" ? $vdd : 0}]
            append m "destroy all\nalter @vi_[string tolower $arc_in]\[pwl\] = \[ 0 $lv 1 $lv \]\nop\nlet a${k}_l = vdd#branch\nprint a${k}_l\n"
            # energy at the points `energy_points` only (arccheck holds it at the first)
            set ep [setting energy_points]
            if {$ep eq "all" || $pi in $ep} { add_run $k $te [setting maxstep energy] $m }
            continue
        }
        add_meas $k ".meas tran a${k}_d trig v($ni) val=$vh $ie=1 targ v($no) val=$vh $oe=1"
        if {$oe eq "rise"} {
            add_meas $k ".meas tran a${k}_t trig v($no) val=$v20 rise=1 targ v($no) val=$v80 rise=1"
        } else {
            add_meas $k ".meas tran a${k}_t trig v($no) val=$v80 fall=1 targ v($no) val=$v20 fall=1"
        }
        # supply charge of the edge window, and the settled supply current at its
        # end (leakage, taken out of the energy); the current 0.2 ns before and every
        # output at the end (the settling check)
        add_meas $k ".meas tran a${k}_q integ i(Vdd_$k) from=[expr {$t_up - 0.05}]n to=[expr {$te - 0.05}]n"
        add_meas $k ".meas tran a${k}_s find i(Vdd_$k) at=[expr {$te - 0.06}]n"
        add_meas $k ".meas tran a${k}_p find i(Vdd_$k) at=[expr {$te - 0.26}]n"
        foreach o $outs { add_meas $k ".meas tran a${k}_e_$o find v(o_${k}_$o) at=[expr {$te - 0.01}]n" }
    }
    lappend arc_copies [dict create ks $ks arc $arc side $side sense $sense others $others point $pi slew $slew load $load \
        group $group t_end $te t_timing $tt]
}
set arc_states [dict create]
foreach arc $arcs {
    set ss [sensitising $arc]
    if {![llength $ss]} { zck::die "arc [join $arc { -> }] is sensitised by no side-input state of the model" }
    dict set arc_states $arc $ss
}
# phase 1: every state at every point (or at the search point only)
foreach arc $arcs {
    foreach side [dict get $arc_states $arc] {
        for {set pi 0} {$pi < [llength $points]} {incr pi} {
            if {$search eq "" || $pi == $search} { add_arc_copy $arc $side $pi arc }
        }
    }
}

# the capacitance pair of input P in side state SIDE, in deck GROUP (cap, or cap.rN: a
# retry whose window is 2^N times as long)
proc add_cap_copy {p side group} {
    global ins outs k vdd t_up slow_ramp cap_copies
    set te [t_end $group]
    incr k
    set loads [dict create]
    foreach o $outs { dict set loads $o ${zck::side_load}p }
    set ck {}
    foreach dir {up dn} {
        if {$dir eq "dn"} { incr k }
        set inputs [dict create]
        foreach q $ins { dict set inputs $q [expr {$q eq $p ? [ramp $slow_ramp $vdd $dir] : [level [dict get $side $q]]}] }
        add_copy $group $k $inputs $loads [list i(Vi_${k}_$p)] $te
        if {[setting engine] eq "runs"} {
            set q [meter Vi_$p]
            add_run $k $te [setting maxstep cap] \
                "meas tran c${k}_m0 find v($q) at=[expr {$t_up - 0.05}]n\nmeas tran c${k}_m1 find v($q) at=[expr {$te - 0.05}]n\nmeas tran c${k}_s find i(Vi_$p) at=[expr {$te - 0.06}]n\n"
        }
        add_meas $k ".meas tran c${k}_q integ i(Vi_${k}_$p) from=[expr {$t_up - 0.05}]n to=[expr {$te - 0.05}]n"
        add_meas $k ".meas tran c${k}_s find i(Vi_${k}_$p) at=[expr {$te - 0.06}]n"
        dict set ck $dir $k
    }
    return [dict create ks $ck pin $p side $side t_end $te group $group]
}
set cap_copies {}
set cap_pins [expr {[dict get $cfg cap_pins] eq "all" ? $ins : [dict get $cfg cap_pins]}]
foreach p $cap_pins {
    set others_in [lmap q $ins { if {$q eq $p} continue; set q }]
    foreach sv [zck::all_states [llength $others_in]] {
        set side [dict create]
        foreach q $others_in b $sv { dict set side $q $b }
        if {![defined [dict merge $side [list $p 0]]] || ![defined [dict merge $side [list $p 1]]]} continue
        lappend cap_copies [add_cap_copy $p $side cap]
    }
}

set lk_copies {}
foreach st $lk_states {
    incr k
    set inputs [dict create]
    foreach p $ins { dict set inputs $p [level [dict get $st $p]] }
    set loads [dict create]
    foreach o $outs { dict set loads $o ${zck::side_load}p }
    add_copy cap $k $inputs $loads [list i(Vdd_$k)] [t_end cap]
    if {[setting engine] eq "runs"} { add_run $k [t_end cap] [setting maxstep cap] "meas tran l${k}_i find i(Vdd) at=[expr {[t_end cap] - 0.01}]n\n" }
    add_meas $k ".meas tran l${k}_i find i(Vdd_$k) at=[expr {[t_end cap] - 0.01}]n"
    lappend lk_copies [list $k $st]
}

# ---- running the decks -----------------------------------------------------------
set vals [dict create]
set cost {}
set t0 [clock milliseconds]
# the decks of GROUP over copy names KS (at most `batch` copies each): {dir text copies}
# each.  Engine copies: every copy side by side in one transient; engine runs: one
# instance of the cell, and per copy its sources and loads set (alter) and its own
# transient, which starts from the DC operating point of its sources at time 0 as a
# copy does (a copy's stimulus, loads, window and measurements, one after the other).
proc decks {group ks} {
    global copies head cname c cell work ports ins outs vdd
    set batch [setting batch]
    if {$batch <= 0} { set batch [llength $ks] }
    set out {}
    set nb [expr {([llength $ks] + $batch - 1) / $batch}]
    set solver [setting solver $group]
    set opts ".temp [dict get $c temp]\n.options method=gear[expr {$solver ne "" ? " $solver" : ""}]\n"
    for {set b 0} {$b < $nb} {incr b} {
        set part [lrange $ks [expr {$b * $batch}] [expr {($b + 1) * $batch - 1}]]
        set what [expr {$group eq "cap" ? "capacitance and leakage" : "arc"}]
        if {[setting engine] eq "copies"} {
            set text "* arcsim $cell $cname: $what copies\n$head"
            set meas ""; set save {}
            foreach k $part {
                append text [dict get $copies $k text]
                append meas [dict get $copies $k meas]
                lappend save {*}[dict get $copies $k save]
            }
            append text $opts
            append text ".save [join $save]\n"
            append text ".tran 1p [t_end $group]n 0 [setting maxstep $group]\n$meas.end\n"
        } else {
            set text "* arcsim $cell $cname: $what runs\n$head"
            append text "Vdd vdd 0 $vdd\n"
            foreach p $ins { append text "Vi_$p i_$p 0 PWL(0 0 1 0)\n" }
            set conn [lmap p $ports {
                switch -- $p { VPWR - VPB { set _ vdd } VGND - VNB { set _ 0 } default { expr {$p in $ins ? "i_$p" : "o_$p"} } }
            }]
            append text "X1 [join $conn] $cell\n"
            foreach o $outs { append text "Cl_$o o_$o 0 $zck::side_load\p\n" }
            global meter_c meter_r
            foreach src [concat Vdd [lmap p $ins { string cat Vi_$p }]] {
                set q [meter $src]
                append text "F$q 0 $q $src 1\nC$q $q 0 $meter_c\nR$q $q 0 $meter_r\n"
            }
            append text "$opts.control\n"
            foreach k $part {
                set cp [dict get $copies $k]
                dict for {p v} [dict get $cp inputs] {
                    if {[regexp {^DC (\S+)$} $v -> lv]} { set v "0 $lv 1 $lv" } else { regexp {^PWL\((.*)\)$} $v -> v }
                    append text "alter @vi_[string tolower $p]\[pwl\] = \[ $v \]\n"
                }
                dict for {o l} [dict get $cp loads] { append text "alter @cl_[string tolower $o]\[capacitance\] = $l\n" }
                foreach r [dict get $cp runs] {
                    lassign $r tend maxstep m before
                    if {$before ne ""} { append text "$before\n" }
                    append text "tran 1p ${tend}n 0 $maxstep\n$m"
                    append text "destroy all\n"
                    if {$before ne ""} { append text "delete all\n" }
                }
            }
            append text ".endc\n.end\n"
        }
        lappend out [list [file join $work [expr {$nb == 1 ? $group : "$group.$b"}]] $text [llength $part]]
    }
    return $out
}
# run decks ({dir text copies} each), at most -jobs at once; their values into vals
proc run_decks {decks} {
    global opt vals cost
    set jobs [dict get $opt jobs]
    set queue $decks; set running {}
    set allow {^Error: measure\s+a[0-9]+_[dt]\s}
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            lassign [lindex $queue 0] dir text n
            set queue [lrange $queue 1 end]
            file delete -force $dir
            zck::write_file [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
            zck::write_file [file join $dir deck.sp] $text
            set ::env(OMP_NUM_THREADS) 1
            set timer [expr {[file executable /usr/bin/time] ? "/usr/bin/time -f '%e %U %S %M' -o time.txt " : ""}]
            set pid [exec sh -c "cd '$dir' && ${timer}ngspice -b deck.sp > ngspice.log 2>&1; echo \$? > rc" &]
            lappend running [list $dir $n $pid [clock milliseconds]]
        }
        after 200
        set still {}
        foreach r $running {
            lassign $r dir n pid started
            if {![file exists [file join $dir rc]]} { lappend still $r; continue }
            set rc [string trim [zck::read_file [file join $dir rc]]]
            set log [zck::read_file [file join $dir ngspice.log]]
            # an arc copy's delay or transition that finds no output crossing is an
            # answer (checked below), not a tool failure
            set errs [lsearch -all -inline -not -regexp [regexp -all -inline -line {^(?:Error|ERROR).*} $log] $allow]
            if {[llength $errs] || $rc ni {0 1}} { zck::die "ngspice failed in $dir (exit $rc): [lindex $errs 0]" }
            set vals [dict merge $vals [zck::ngspice_values $log]]
            set rec [dict create deck [file tail $dir] copies $n seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
            if {[file exists [file join $dir time.txt]]} {
                lassign [lindex [split [string trim [zck::read_file [file join $dir time.txt]]] \n] end] wall user sys kb
                dict set rec cpu [expr {$user + $sys}]
                dict set rec peak_mb [expr {$kb / 1024.0}]
            }
            lappend cost $rec
        }
        set running $still
    }
}
proc val {key} {
    global vals
    set key [string tolower $key]
    if {![dict exists $vals $key]} { zck::die "measurement $key missing (see ngspice.log)" }
    return [dict get $vals $key]
}
proc group_ks {group} {
    global copies
    lmap k [lsort -integer [dict keys $copies]] { if {[dict get $copies $k group] ne $group} continue; set k }
}
run_decks [concat [decks arc [group_ks arc]] [decks cap [group_ks cap]]]

# a capacitance pair whose input current has not settled at the end of its window (more
# than settle_ua) runs again with the window twice as long, `retries` times at most
proc cap_unsettled {cc} {
    global vals
    set bad {}
    foreach dir {up dn} {
        set kk [dict get $cc ks $dir]
        set i [expr {[val c${kk}_s] * 1e6}]
        if {abs($i) > [setting settle_ua]} {
            lappend bad [format "settling: capacitance of %s (%s) %s: input current %.3f uA at the end of the %g ns window" \
                [dict get $cc pin] [join [lmap {p v} [dict get $cc side] {expr {$v ? $p : "!$p"}}] &] $dir $i [expr {[dict get $cc t_end] - $::t_up}]]
        }
    }
    return $bad
}
set cap_retried 0
if {[setting settle_ua] ne ""} {
    for {set round 1} {$round <= [setting retries]} {incr round} {
        set again 0
        set cap_copies [lmap cc $cap_copies {
            if {[llength [cap_unsettled $cc]]} { incr again; set cc [add_cap_copy [dict get $cc pin] [dict get $cc side] cap.r$round] }
            set cc
        }]
        if {!$again} break
        incr cap_retried $again
        run_decks [decks cap.r$round [group_ks cap.r$round]]
    }
}

# one arc copy pair's record from the measured values: {record faults unsettled}, the
# faults of a delay outside its window and those of an edge not settled at its end
proc arc_record {ac} {
    global vdd outs t_up vals
    set ks [dict get $ac ks]
    set load [dict get $ac load]
    set window [expr {[dict get $ac t_end] - $t_up}]
    set twindow [expr {[dict get $ac t_timing] - $t_up}]
    set band [expr {[setting settle_band] eq "" ? "" : [setting settle_band] * $vdd}]
    set rec [dict create]
    set faults {}; set unsettled {}
    lassign [dict get $ac arc] ai ao
    set state [join [lmap {p v} [dict get $ac side] {expr {$v ? $p : "!$p"}}] &]
    foreach dir {up dn} {
        set k [dict get $ks $dir]
        # (engine runs: the timing of the pair's first try)
        set kt [expr {[dict exists $ks timed_$dir] ? [dict get $ks timed_$dir] : $k}]
        set oe [dict get $ks out_$dir]
        set what [format "%s -> %s %s (%s) at %g ns %g pF" $ai $ao $oe $state [dict get $ac slew] $load]
        # each delay from its own input edge: the output crossed after that edge and
        # within the window (the copy has no other edge; no crossing at all: -1)
        set d [expr {[dict exists $vals a${kt}_d] ? [val a${kt}_d] * 1e9 : -1}]
        if {$d <= 0 || $d >= $twindow} {
            lappend faults [format "delay %s: %s is not within the %g ns after its input edge" $what \
                [expr {$d < 0 && ![dict exists $vals a${kt}_d] ? "no crossing" : [format "%.4f ns" $d]}] $twindow]
        }
        dict set rec cell_$oe $d
        dict set rec ${oe}_transition [expr {[dict exists $vals a${kt}_t] ? [val a${kt}_t] * 1e9 : -1}]
        # no energy run at this point (engine runs, energy_points)
        if {![dict exists $vals a${k}_s] && ![dict exists $vals a${k}_q]} { dict set rec noenergy 1; continue }
        # settled at the end of the window: every output at its rail, the supply current flat
        foreach o $outs f [dict get $ks final_$dir] {
            set v [val a${k}_e_$o]
            if {$band ne "" && abs($v - $f * $vdd) > $band} {
                lappend unsettled [format "settling %s: %s at %.3f V at the end of the %g ns window" $what $o $v $window]
            }
        }
        if {[dict exists $vals a${k}_l]} {
            # engine runs: the final state's leakage (DC) is what the current settles to;
            # the charge still to come after the window is about (i_end - leakage) x the
            # tail's time constant (0.5 ns at ss), held below settle_ua
            set leak [val a${k}_l]
            set tail [expr {abs([val a${k}_s] - $leak) * 1e6}]
            if {[setting settle_ua] ne "" && $tail > [setting settle_ua]} {
                lappend unsettled [format "settling %s: the supply current is %.3f uA off its final leakage at the end of the %g ns window" $what $tail $window]
            }
        } else {
            set leak [val a${k}_s]
            set drift [expr {abs([val a${k}_s] - [val a${k}_p]) * 1e6}]
            if {[setting settle_ua] ne "" && $drift > [setting settle_ua]} {
                lappend unsettled [format "settling %s: the supply current still moves %.3f uA in the last 0.2 ns of the %g ns window" $what $drift $window]
            }
        }
        set q [expr {[dict exists $vals a${k}_m0] ? [meter_charge [val a${k}_m0] [val a${k}_m1] $window] : [val a${k}_q]}]
        dict set rec ${oe}_supply [expr {-($q - $leak * $window * 1e-9) * $vdd * 1e12}]
    }
    if {[dict exists $rec noenergy]} {
        dict unset rec noenergy
        dict unset ac ks
        return [list [dict merge $ac $rec] $faults $unsettled]
    }
    # pJ: 1/2 C V^2 of every output that switched, C in pF
    set half [expr {0.5 * $load * $vdd * $vdd}]
    foreach o [dict get $ac others] { set half [expr {$half + 0.5 * $zck::side_load * $vdd * $vdd}] }
    dict set rec rise_power [expr {[dict get $rec rise_supply] - $half}]
    dict set rec fall_power [expr {[dict get $rec fall_supply] - $half}]
    dict unset ac ks
    return [list [dict merge $ac $rec] $faults $unsettled]
}
# the records of the arc copies from index FIRST on; an edge that did not settle within its
# window is run again with the window twice as long (`retries` times at most), then it
# is a fault like a delay outside its window
set outside {}
set retried 0
proc records {first} {
    global arc_copies outside retried
    set recs {}
    set n 0
    while {$first < [llength $arc_copies]} {
        set last [llength $arc_copies]
        set again 0
        foreach ac [lrange $arc_copies $first end] {
            lassign [arc_record $ac] rec faults unsettled
            set g [dict get $ac group]
            set round [expr {[regexp {\.r([0-9]+)$} $g -> r] ? $r : 0}]
            if {[llength $faults] || ([llength $unsettled] && $round >= [setting retries])} {
                lappend outside {*}$faults {*}$unsettled
                continue
            }
            if {[llength $unsettled]} {
                set base [regsub {\.r[0-9]+$} $g ""]
                set timed [expr {[setting engine] eq "runs" ? [dict create up [dict get $ac ks up] dn [dict get $ac ks dn]] : ""}]
                if {[dict exists $ac ks timed_up]} { set timed [dict create up [dict get $ac ks timed_up] dn [dict get $ac ks timed_dn]] }
                add_arc_copy [dict get $ac arc] [dict get $ac side] [dict get $ac point] $base.r[expr {$round + 1}] [expr {2 ** ($round + 1)}] $timed
                incr again; incr retried
                continue
            }
            lappend recs $rec
        }
        set first $last
        if {$again} {
            set gs [lsort -unique [lmap ac [lrange $arc_copies $first end] { dict get $ac group }]]
            run_decks [concat {*}[lmap g $gs { decks $g [group_ks $g] }]]
        }
    }
    return $recs
}
set recs [records 0]

# phase 2 (search): at every other point, each arc's states that came within `keep`
# limits of its worst at the search point, in any delay or transition
set selected [dict create]
if {$search ne "" && ![llength $outside]} {
    set first [llength $arc_copies]
    foreach arc $arcs {
        set runs [lmap r $recs { if {[dict get $r arc] ne $arc} continue; set r }]
        set keep {}
        foreach t {cell_rise cell_fall rise_transition fall_transition} {
            set worst [tcl::mathfunc::max {*}[lmap r $runs { dict get $r $t }]]
            set floor [expr {$worst - [setting keep] * max($zck::tol_rel * abs($worst), $zck::tol_abs_ns)}]
            # the highest keep_max of them (states this close are the same circuit to
            # within a fraction of the limit: G3 -> CO has 54 within 0.1 limits)
            set near [lsort -real -decreasing -index 0 [lmap r $runs { if {[dict get $r $t] < $floor} continue; list [dict get $r $t] [dict get $r side] }]]
            foreach n [lrange $near 0 [expr {[setting keep_max] - 1}]] {
                if {[lindex $n 1] ni $keep} { lappend keep [lindex $n 1] }
            }
        }
        dict set selected $arc [llength $keep]
        for {set pi 0} {$pi < [llength $points]} {incr pi} {
            if {$pi == $search} continue
            foreach side $keep { add_arc_copy $arc $side $pi arc2 }
        }
    }
    run_decks [decks arc2 [group_ks arc2]]
    lappend recs {*}[records $first]
}

set res [dict create cell $cell corner $cname vdd $vdd netlist $netlist arcs $arcs minmax [dict get $cfg minmax] \
             points $points side_load $zck::side_load]
if {![llength $outside] && [setting settle_ua] ne ""} {
    # the cap copies' input current has settled too (after their retries)
    foreach cc $cap_copies { lappend outside {*}[cap_unsettled $cc] }
}
foreach r $recs {
    foreach t {rise_transition fall_transition} {
        if {[dict get $r $t] < 0 && ![llength $outside]} { zck::die "a transition of [dict get $r arc] found no crossing although its delay did" }
    }
}
if {[llength $outside]} {
    foreach o $outside { puts "FAULT: $o" }
    puts "arcsim $cell $cname: [llength $outside] edge(s) outside their windows or not settled: nothing written"
    exit 1
}
dict set res runs $recs
set caps {}
foreach cc $cap_copies {
    set ks [dict get $cc ks]
    set q [dict create]
    foreach dir {up dn} {
        set kk [dict get $ks $dir]
        dict set q $dir [expr {[dict exists $vals c${kk}_m0] ? [meter_charge [val c${kk}_m0] [val c${kk}_m1] [expr {[dict get $cc t_end] - $t_up}]] : [val c${kk}_q]}]
    }
    set cc [dict remove $cc t_end group]
    lappend caps [dict merge $cc [dict create rise_capacitance [expr {abs([dict get $q up]) * 1e12 / $vdd}] \
        fall_capacitance [expr {abs([dict get $q dn]) * 1e12 / $vdd}]]]
}
dict set res caps $caps
# nW
set lks [lmap l $lk_copies { lassign $l k st; dict create state $st power [expr {-[val l${k}_i] * $vdd * 1e9}] }]
dict set res leakage [lindex $lks 0]
dict set res leakages $lks
dict set res settings [dict merge [dict remove $cfg arcs points leakage minmax] [dict create search $search selected $selected retried $retried cap_retried $cap_retried]]
dict set res cost $cost
dict set res seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
zck::write_file $out "$res\n"
set cpu 0.0; set peak 0.0
foreach r $cost { if {[dict exists $r cpu]} { set cpu [expr {$cpu + [dict get $r cpu]}]; set peak [expr {max($peak, [dict get $r peak_mb])}] } }
puts [format "arcsim %s %s: %d arcs, %d arc runs, %d capacitance runs, %d leakage state(s), %d decks -> %s (%.1f s, ngspice CPU %.1f s, peak %.0f MB)" \
    $cell $cname [llength $arcs] [llength $recs] [llength $caps] [llength $lks] [llength $cost] $out [dict get $res seconds] $cpu $peak]
exit 0
