# tcl/check/arcsim.tcl -- gate 4.4/4.5 bench: simulates the listed arcs, the input pin
# capacitances and one leakage state of a cell, independently of the characterization.
#   tclsh tcl/check/arcsim.tcl ?-netlist FILE? CELL CORNER OUT
# One transient holds many copies of the cell side by side, each with its own supply
# source and its own stimulus (no alter loops):
#   - arc copies: per arc (bench/check/arcs.tcl), per side-input state that sensitises it
#     and per check point (slew, load): the input pulses up then down; delay 50-50 % from
#     the input edge to the output edge, transition 20-80 %, internal energy = charge from
#     the copy's own supply over the edge window (less the settled leakage current
#     times the window) x VDD, minus 1/2 C V^2 of each output load that switched;
#   - capacitance copies: per input and side state, a slow ramp (0.5 ns full swing) up
#     then down; the charge the input source delivers until all settles / VDD;
#   - leakage copy: inputs held in one state; VDD x supply current at the end.
# Sensitisation and the output edge directions come from running the Verilog model.
# OUT is a Tcl dict (read by arcref.tcl / arccheck.tcl): arcs (the list of {related pin}),
# minmax, points, side_load, runs (one record per arc copy, with its arc), caps, leakage.
# Exit: 0 written, 2 tool error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]
source [file join $zc::root bench check arcs.tcl]

lassign [zck::options $argv {netlist ""}] opt rest
if {[llength $rest] != 3} { zck::die "usage: arcsim.tcl ?-netlist FILE? CELL CORNER OUT" }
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
set model_out [zck::run_model $cell $states $work]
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
if {[dict get $cfg minmax] ni $arcs} { zck::die "$cell: minmax arc [dict get $cfg minmax] is not among the arcs" }
set ports [zck::subckt_ports $netlist $cell]

# timing of every copy (ns): each edge has 2 ns to settle, at ss too
set t_up 0.1
set t_dn 2.1
set t_end 4.1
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
proc pulse {slew_full v} {
    global t_up t_dn
    format "PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" $t_up [expr {$t_up + $slew_full}] $v $t_dn $v [expr {$t_dn + $slew_full}]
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
            incr k; incr n
            set inputs [dict create]
            foreach p $ins { dict set inputs $p [expr {$p eq $arc_in ? [pulse [expr {$slew / 0.6}] $vdd] : [level [dict get $side $p]]}] }
            set loads [dict create]
            foreach o $outs { dict set loads $o [expr {$o eq $arc_out ? $load : $zck::side_load}]p }
            add_copy arc $k $inputs $loads
            # output rises after the input edge of the same direction if positive
            set in_for_rise [expr {$sense eq "positive" ? "rise" : "fall"}]
            set in_for_fall [expr {$sense eq "positive" ? "fall" : "rise"}]
            set ni i_${k}_$arc_in; set no o_${k}_$arc_out
            add_meas arc ".meas tran a${k}_dr trig v($ni) val=$vh $in_for_rise=1 targ v($no) val=$vh rise=1"
            add_meas arc ".meas tran a${k}_df trig v($ni) val=$vh $in_for_fall=1 targ v($no) val=$vh fall=1"
            add_meas arc ".meas tran a${k}_tr trig v($no) val=$v20 rise=1 targ v($no) val=$v80 rise=1"
            add_meas arc ".meas tran a${k}_tf trig v($no) val=$v80 fall=1 targ v($no) val=$v20 fall=1"
            # supply charge of each edge window
            add_meas arc ".meas tran a${k}_q1 integ i(Vdd_$k) from=[expr {$t_up - 0.05}]n to=[expr {$t_dn - 0.05}]n"
            add_meas arc ".meas tran a${k}_q2 integ i(Vdd_$k) from=[expr {$t_dn - 0.05}]n to=${t_end}n"
            # settled supply current at the end of each window: leakage, taken out of the energy
            add_meas arc ".meas tran a${k}_s1 find i(Vdd_$k) at=[expr {$t_dn - 0.06}]n"
            add_meas arc ".meas tran a${k}_s2 find i(Vdd_$k) at=[expr {$t_end - 0.01}]n"
            lappend arc_copies [dict create k $k arc $arc side $side sense $sense others $others point $pi slew $slew load $load]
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
        set inputs [dict create]
        foreach q $ins { dict set inputs $q [expr {$q eq $p ? [pulse $slow_ramp $vdd] : [level [dict get $side $q]]}] }
        set loads [dict create]
        foreach o $outs { dict set loads $o ${zck::side_load}p }
        add_copy cap $k $inputs $loads
        add_meas cap ".meas tran c${k}_qr integ i(Vi_${k}_$p) from=[expr {$t_up - 0.05}]n to=[expr {$t_dn - 0.05}]n"
        add_meas cap ".meas tran c${k}_qf integ i(Vi_${k}_$p) from=[expr {$t_dn - 0.05}]n to=${t_end}n"
        lappend cap_copies [dict create k $k pin $p side $side]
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
    set vals [dict merge $vals [zck::ngspice_values [zck::ngspice [file join $work $group] $text]]]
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
foreach ac $arc_copies {
    set k [dict get $ac k]
    set load [dict get $ac load]
    set dr [expr {[val a${k}_dr] * 1e9}]; set df [expr {[val a${k}_df] * 1e9}]
    set tr [expr {[val a${k}_tr] * 1e9}]; set tf [expr {[val a${k}_tf] * 1e9}]
    # window 1 holds the output edge caused by the input rise
    set w1 [expr {($t_dn - $t_up) * 1e-9}]; set w2 [expr {($t_end - $t_dn + 0.05) * 1e-9}]
    set e1 [expr {-([val a${k}_q1] - [val a${k}_s1] * $w1) * $vdd * 1e12}]
    set e2 [expr {-([val a${k}_q2] - [val a${k}_s2] * $w2) * $vdd * 1e12}]
    if {[dict get $ac sense] eq "positive"} { set erise $e1; set efall $e2 } else { set erise $e2; set efall $e1 }
    # pJ: 1/2 C V^2 of every output that switched, C in pF
    set half [expr {0.5 * $load * $vdd * $vdd}]
    foreach o [dict get $ac others] { set half [expr {$half + 0.5 * $zck::side_load * $vdd * $vdd}] }
    lappend recs [dict merge $ac [dict create cell_rise $dr cell_fall $df rise_transition $tr fall_transition $tf \
        rise_power [expr {$erise - $half}] fall_power [expr {$efall - $half}] \
        rise_supply $erise fall_supply $efall]]
}
dict set res runs $recs
set caps {}
foreach cc $cap_copies {
    set k [dict get $cc k]
    lappend caps [dict merge $cc [dict create rise_capacitance [expr {abs([val c${k}_qr]) * 1e12 / $vdd}] \
        fall_capacitance [expr {abs([val c${k}_qf]) * 1e12 / $vdd}]]]
}
dict set res caps $caps
# nW
dict set res leakage [dict create state $lk_state power [expr {-[val l_i] * $vdd * 1e9}]]
dict set res seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
zck::write_file $out "$res\n"
puts "arcsim $cell $cname: [llength $arcs] arcs ([join [lmap a $arcs { join $a -> }] {, }]), [llength $recs] arc runs, [llength $caps] capacitance runs, 1 leakage state -> $out ([dict get $res seconds] s)"
exit 0
