# tcl/check/arcsim.tcl -- gate 4.4/4.5 bench: simulates the listed arcs, the input pin
# capacitances and one leakage state of a cell, independently of the characterization.
#   tclsh tcl/check/arcsim.tcl ?-netlist FILE? ?-model FILE? CELL CORNER OUT
# One transient holds many copies of the cell side by side, each with its own supply
# source and its own stimulus (no alter loops), and each with ONE input edge, so that
# every edge starts from the DC operating point of the state before it:
#   - arc copies: per arc (bench/check/arcs.tcl), per side-input state that sensitises it
#     and per check point (slew, load), a pair: the input rises in one copy, falls in the
#     other; delay 50-50 % from the input edge to the output edge, transition 20-80 %,
#     internal energy = charge from the copy's own supply over the edge window (less the
#     settled leakage current times the window) x VDD, minus 1/2 C V^2 of each output load
#     that switched;
#   - capacitance copies: per input and side state, a pair with a slow ramp (0.5 ns full
#     swing) up, and down; the charge the input source delivers until all settles / VDD;
#   - leakage copy: inputs held in one state; VDD x supply current at the end.
# Sensitisation and the output edge directions come from running the Verilog model
# (-model: another model file, for the tests).  A delay is written only when the
# output crossed within the window after the input edge it is timed from (between that
# edge and the next one): else the netlist does not do what the model says and the
# bench stops with exit 1, writing nothing.
# OUT is a Tcl dict (read by arcref.tcl / arccheck.tcl): arcs (the list of {related pin}),
# minmax, points, side_load, runs (one record per arc copy, with its arc), caps, leakage.
# Exit: 0 written, 1 a delay outside its window, 2 tool error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]
source [file join $zc::root bench check arcs.tcl]

lassign [zck::options $argv {netlist "" model ""}] opt rest
if {[llength $rest] != 3} { zck::die "usage: arcsim.tcl ?-netlist FILE? ?-model FILE? CELL CORNER OUT" }
lassign $rest cell cname out
zc::require_kit
set netlist [dict get $opt netlist]
if {$netlist eq ""} { set netlist [zck::rc_netlist $cell] }
set netlist [file normalize $netlist]
if {![dict exists $zck::bench $cell]} { zck::die "no bench set-up for $cell in bench/check/arcs.tcl" }
set cfg [dict get $zck::bench $cell]
set c [zck::corner $cname]
set vdd [dict get $c vdd]
set work [zck::workdir arcsim/$cell.$cname]

lassign [zck::model_ports $cell] ins outs
set states [zck::all_states [llength $ins]]
set model_out [zck::run_model $cell $states $work [dict get $opt model]]
# output value of O for a state given as dict pin -> 0/1
proc model {state o} {
    global ins outs states model_out
    set v [lmap p $ins { dict get $state $p }]
    return [lindex $model_out [lsearch -exact $states $v] [lsearch -exact $outs $o]]
}

set arcs [dict get $cfg arcs]
foreach arc $arcs {
    lassign $arc arc_in arc_out
    if {$arc_in ni $ins || $arc_out ni $outs} { zck::die "$cell: arc $arc_in -> $arc_out is not input -> output of the model" }
}
if {[lrange [dict get $cfg minmax] 0 1] ni $arcs} { zck::die "$cell: minmax arc [dict get $cfg minmax] is not among the arcs" }
set ports [zck::subckt_ports $netlist $cell]

# timing of every copy (ns): each edge has 2 ns to settle, at ss too
set t_up 0.1
set t_dn 2.1
set t_end $t_dn
set slow_ramp 0.5
# two decks: the arc copies need small time steps (20-80 % transitions of ~20 ps are
# measured by interpolation between time points); charge and leakage do not
set maxstep {arc 3p cap 20p}
set head "[zck::model_includes [dict get $c models]]\n.include $netlist\n"
set deck [dict create arc "* arcsim $cell $cname: arc copies\n$head" cap "* arcsim $cell $cname: capacitance and leakage copies\n$head"]
set meas [dict create arc "" cap ""]
proc add_meas {group text} { upvar #0 meas m; dict append m $group "$text\n" }
# one copy in deck GROUP: K name, INPUTS dict pin -> PWL text, LOADS dict output -> F
proc add_copy {group k inputs loads} {
    global ports ins outs cell vdd
    upvar #0 deck decks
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
    dict append decks $group $deck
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
# the copies of one arc {IN OUT}: every side state that sensitises it, at every point
proc add_arc_copies {arc} {
    global ins outs cfg k arc_copies vdd vh v20 v80 t_up t_dn t_end
    lassign $arc arc_in arc_out
    set side_pins [lmap p $ins { if {$p eq $arc_in} continue; set p }]
    set n 0
    foreach sv [zck::all_states [llength $side_pins]] {
        set side [dict create]
        foreach p $side_pins b $sv { dict set side $p $b }
        set o0 [model [dict merge $side [list $arc_in 0]] $arc_out]
        set o1 [model [dict merge $side [list $arc_in 1]] $arc_out]
        if {$o0 eq $o1} continue
        set sense [expr {$o1 ? "positive" : "negative"}]
        # does another output switch in this state?
        set others {}
        foreach o $outs {
            if {$o ne $arc_out && [model [dict merge $side [list $arc_in 0]] $o] ne [model [dict merge $side [list $arc_in 1]] $o]} { lappend others $o }
        }
        set pi 0
        foreach pt [dict get $cfg points] {
            lassign $pt slew load
            incr n
            set loads [dict create]
            foreach o $outs { dict set loads $o [expr {$o eq $arc_out ? $load : $zck::side_load}]p }
            # the output rises after the input edge of the same direction if positive
            set ks {}
            foreach dir {up dn} {
                incr k
                dict set ks $dir $k
                set inputs [dict create]
                foreach p $ins { dict set inputs $p [expr {$p eq $arc_in ? [ramp [expr {$slew / 0.6}] $vdd $dir] : [level [dict get $side $p]]}] }
                add_copy arc $k $inputs $loads
                set oe [expr {($dir eq "up") == ($sense eq "positive") ? "rise" : "fall"}]
                set ie [expr {$dir eq "up" ? "rise" : "fall"}]
                set ni i_${k}_$arc_in; set no o_${k}_$arc_out
                add_meas arc ".meas tran a${k}_d trig v($ni) val=$vh $ie=1 targ v($no) val=$vh $oe=1"
                if {$oe eq "rise"} {
                    add_meas arc ".meas tran a${k}_t trig v($no) val=$v20 rise=1 targ v($no) val=$v80 rise=1"
                } else {
                    add_meas arc ".meas tran a${k}_t trig v($no) val=$v80 fall=1 targ v($no) val=$v20 fall=1"
                }
                # supply charge of the edge window, and the settled supply current at its
                # end (leakage, taken out of the energy)
                add_meas arc ".meas tran a${k}_q integ i(Vdd_$k) from=[expr {$t_up - 0.05}]n to=[expr {$t_end - 0.05}]n"
                add_meas arc ".meas tran a${k}_s find i(Vdd_$k) at=[expr {$t_end - 0.06}]n"
                dict set ks out_$dir $oe
            }
            lappend arc_copies [dict create ks $ks arc $arc side $side sense $sense others $others point $pi slew $slew load $load]
            incr pi
        }
    }
    if {!$n} { zck::die "arc $arc_in -> $arc_out is sensitised by no side-input state of the model" }
}
foreach arc $arcs { add_arc_copies $arc }

set cap_copies {}
foreach p $ins {
    set others_in [lmap q $ins { if {$q eq $p} continue; set q }]
    foreach sv [zck::all_states [llength $others_in]] {
        incr k
        set side [dict create]
        foreach q $others_in b $sv { dict set side $q $b }
        set loads [dict create]
        foreach o $outs { dict set loads $o ${zck::side_load}p }
        set ck {}
        foreach dir {up dn} {
            if {$dir eq "dn"} { incr k }
            set inputs [dict create]
            foreach q $ins { dict set inputs $q [expr {$q eq $p ? [ramp $slow_ramp $vdd $dir] : [level [dict get $side $q]]}] }
            add_copy cap $k $inputs $loads
            add_meas cap ".meas tran c${k}_q integ i(Vi_${k}_$p) from=[expr {$t_up - 0.05}]n to=[expr {$t_end - 0.05}]n"
            dict set ck $dir $k
        }
        lappend cap_copies [dict create ks $ck pin $p side $side]
    }
}

incr k
set lk_state [dict get $cfg leakage]
set inputs [dict create]
foreach p $ins { dict set inputs $p [level [dict get $lk_state $p]] }
set loads [dict create]
foreach o $outs { dict set loads $o ${zck::side_load}p }
add_copy cap $k $inputs $loads
set lk_copy $k
add_meas cap ".meas tran l_i find i(Vdd_$k) at=[expr {$t_end - 0.01}]n"

set t0 [clock milliseconds]
set vals [dict create]
foreach group {arc cap} {
    set text "[dict get $deck $group].temp [dict get $c temp]\n.options method=gear\n"
    append text ".tran 1p ${t_end}n 0 [dict get $maxstep $group]\n[dict get $meas $group].end\n"
    # an arc copy's delay or transition that finds no output crossing is an answer
    # (checked below), not a tool failure
    set vals [dict merge $vals [zck::ngspice_values [zck::ngspice [file join $work $group] $text {^Error: measure\s+a[0-9]+_[dt]\s}]]]
}
proc val {key} {
    global vals
    set key [string tolower $key]
    if {![dict exists $vals $key]} { zck::die "measurement $key missing (see ngspice.log)" }
    return [dict get $vals $key]
}

set res [dict create cell $cell corner $cname vdd $vdd netlist $netlist arcs $arcs minmax [dict get $cfg minmax] \
             points [dict get $cfg points] side_load $zck::side_load]
set recs {}
set outside {}
set window [expr {$t_end - $t_up}]
foreach ac $arc_copies {
    set ks [dict get $ac ks]
    set load [dict get $ac load]
    set rec [dict create]
    foreach dir {up dn} {
        set k [dict get $ks $dir]
        set oe [dict get $ks out_$dir]
        # each delay from its own input edge: the output crossed after that edge and
        # within the window (the copy has no other edge; no crossing at all: -1)
        set d [expr {[dict exists $vals a${k}_d] ? [val a${k}_d] * 1e9 : -1}]
        if {$d <= 0 || $d >= $window} {
            lassign [dict get $ac arc] ai ao
            lappend outside [format "%s -> %s %s (%s) at %g ns %g pF: %s is not within the %g ns after its input edge" \
                $ai $ao $oe [join [lmap {p v} [dict get $ac side] {expr {$v ? $p : "!$p"}}] &] [dict get $ac slew] $load \
                [expr {$d < 0 && ![dict exists $vals a${k}_d] ? "no crossing" : [format "%.4f ns" $d]}] $window]
        }
        dict set rec cell_$oe $d
        dict set rec ${oe}_transition [expr {[dict exists $vals a${k}_t] ? [val a${k}_t] * 1e9 : -1}]
        dict set rec ${oe}_supply [expr {-([val a${k}_q] - [val a${k}_s] * $window * 1e-9) * $vdd * 1e12}]
    }
    # pJ: 1/2 C V^2 of every output that switched, C in pF
    set half [expr {0.5 * $load * $vdd * $vdd}]
    foreach o [dict get $ac others] { set half [expr {$half + 0.5 * $zck::side_load * $vdd * $vdd}] }
    dict set rec rise_power [expr {[dict get $rec rise_supply] - $half}]
    dict set rec fall_power [expr {[dict get $rec fall_supply] - $half}]
    lappend recs [dict merge $ac $rec]
}
foreach r $recs {
    foreach t {rise_transition fall_transition} {
        if {[dict get $r $t] < 0 && ![llength $outside]} { zck::die "a transition of [dict get $r arc] found no crossing although its delay did" }
    }
}
if {[llength $outside]} {
    foreach o $outside { puts "FAULT: delay $o" }
    puts "arcsim $cell $cname: [llength $outside] delay(s) outside their windows: the netlist does not follow the model; nothing written"
    exit 1
}
dict set res runs $recs
set caps {}
foreach cc $cap_copies {
    set ks [dict get $cc ks]
    lappend caps [dict merge $cc [dict create rise_capacitance [expr {abs([val c[dict get $ks up]_q]) * 1e12 / $vdd}] \
        fall_capacitance [expr {abs([val c[dict get $ks dn]_q]) * 1e12 / $vdd}]]]
}
dict set res caps $caps
# nW
dict set res leakage [dict create state $lk_state power [expr {-[val l_i] * $vdd * 1e9}]]
dict set res seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
zck::write_file $out "$res\n"
puts "arcsim $cell $cname: [llength $arcs] arcs ([join [lmap a $arcs { join $a -> }] {, }]), [llength $recs] arc runs, [llength $caps] capacitance runs, 1 leakage state -> $out ([dict get $res seconds] s)"
exit 0
