# tcl/check/simcheck.tcl -- gate 3: the extracted netlist computes what the Verilog model says.
#   tclsh tcl/check/simcheck.tcl ?-netlist FILE? ?-model FILE? ?-corners {tt_025C_1v80 ss_100C_1v60}? CELL
# ngspice runs the R+C netlist (default build/ext/CELL/CELL.rc.spice) through a sequence
# of input states that holds every input vector and every single-input transition (an
# Euler circuit of the input cube: 2^n*n transitions), with 50 ps (20-80 %) input ramps and
# 2 fF on each output; each output is sampled at the end of each state and must sit within
# 10 % of a rail.  Coupling capacitors below coupling_floor (between two signal nets) are
# simulated as the same capacitance from each of their nodes to ground (every node keeps
# its total; a sparser matrix: on the Manchester section 7067 of 7906 couplings, 1.6 fF in
# all, and a third of the run time), solved with KLU in steps of at most 20 ps (the
# samples came out the same to 1 uV as with 5 ps steps and no floor).  The expected outputs come from running the cell's Verilog model
# (cells/CELL/model.v, or -model) in Icarus Verilog over the same sequence, not from a
# retyped table.  Input states for which the model leaves an output undefined (x: a
# state the cell is not meant to see, such as P = G = 1 of a half adder's bit) are not
# driven: the circuit runs through every directed edge between the other states.
# Exit: 0 all samples agree, 1 a mismatch or an output off the rails, 2 tool error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]

# a Tcl error is a set-up or tool error (2), never a finding (1)
if {[catch {
    lassign [zck::options $argv {netlist "" model "" corners ""}] opt rest
    if {[llength $rest] != 1} { zck::die "usage: simcheck.tcl ?-netlist FILE? ?-model FILE? ?-corners LIST? CELL" }
    set cell [lindex $rest 0]
    zc::require_kit
    set netlist [dict get $opt netlist]
    if {$netlist eq ""} { set netlist [zck::rc_netlist $cell] }
    set netlist [file normalize $netlist]
    set corners [dict get $opt corners]
    if {$corners eq ""} { set corners [dict keys $zc::corners] }

    set slew 0.050      ;# ns, 20-80 %
    set load 2e-15      ;# F on each output
    set period 2.0      ;# ns per state: outputs settle within 1 ns at ss
    set rail_band 0.10  ;# output must be within this fraction of VDD of a rail
    set coupling_floor 0.001 ;# fF
    set max_step 20     ;# ps

    # Euler circuit through all directed edges of the n-cube between the states of VALID (a
    # dict state -> 1), from the smallest of them (Hierholzer); every state of the cube
    # valid: from state 0
    proc cube_circuit {n valid} {
        set used [dict create]
        set stack [list [lindex [lsort -integer [dict keys $valid]] 0]]; set circuit {}
        while {[llength $stack]} {
            set v [lindex $stack end]
            set next ""
            for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} {
                set w [expr {$v ^ (1 << $b)}]
                if {[dict exists $valid $w] && ![dict exists $used $v,$w]} { set next $w; break }
            }
            if {$next eq ""} {
                lappend circuit $v
                set stack [lrange $stack 0 end-1]
            } else {
                dict set used $v,$next 1
                lappend stack $next
            }
        }
        return [lreverse $circuit]
    }

    proc bits {v n} {
        set s {}
        for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { lappend s [expr {($v >> $b) & 1}] }
        return $s
    }

    lassign [zck::model_ports $cell] ins outs
    set n [llength $ins]
    set work [zck::workdir sim/$cell]
    set model [dict get $opt model]
    # the states the model defines every output of
    set all {}
    for {set v 0} {$v < (1 << $n)} {incr v} { lappend all [bits $v $n] }
    set valid [dict create]
    foreach st $all out [zck::run_model $cell $all $work/states $model] {
        if {![regexp {[xXzZ]} [join $out {}]]} { dict set valid [expr "0b[join $st {}]"] 1 }
    }
    if {![dict size $valid]} { zck::die "the model of $cell defines no output in any input state" }
    set seq [lmap v [cube_circuit $n $valid] { bits $v $n }]
    set reached [lsort -unique [lmap s $seq {expr "0b[join $s {}]"}]]
    if {[llength $reached] != [dict size $valid]} {
        zck::die "the [dict size $valid] states the model defines are not joined by single-input transitions (reached [llength $reached])"
    }
    set ports [zck::subckt_ports $netlist $cell]
    foreach p [concat $ins $outs VPWR VGND VPB VNB] {
        if {$p ni $ports} { zck::fault "port $p of the model is not a port of $cell in $netlist" }
    }
    foreach p $ports {
        if {$p ni [concat $ins $outs VPWR VGND VPB VNB]} { zck::fault "netlist port $p is not a model or power port" }
    }
    if {$zck::faults} { zck::finish "simcheck $cell" }

    set expect [zck::run_model $cell $seq $work $model]
    lassign [zck::ground_small_couplings $netlist $cell $coupling_floor [file join $work netlist]] simnet nfloor
    set ntrans [expr {[llength $seq] - 1}]
    puts "simcheck $cell: [dict size $valid] of [llength $all] input states defined by the model,\
          [llength $seq] states in sequence, $ntrans single-input transitions, model outputs from Icarus\
          ($nfloor couplings below $coupling_floor fF grounded)"

    foreach cname $corners {
        set c [zck::corner $cname]
        set vdd [dict get $c vdd]
        set full [expr {$slew / 0.6}]
        set deck "* simcheck $cell $cname\n[zck::model_includes [dict get $c models]]\n.include $simnet\n"
        append deck "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
        # one PWL source per input, ramping at each state change
        set i -1
        foreach p $ins {
            incr i
            set pts "0 [expr {[lindex $seq 0 $i] * $vdd}]"
            for {set k 1} {$k < [llength $seq]} {incr k} {
                set a [lindex $seq [expr {$k - 1}] $i]; set b [lindex $seq $k $i]
                if {$a == $b} continue
                set t0 [expr {$k * $period}]
                append pts " ${t0}n [expr {$a * $vdd}] [expr {$t0 + $full}]n [expr {$b * $vdd}]"
            }
            append deck "V$p in_$p 0 PWL($pts)\n"
        }
        set conn [lmap p $ports {
            if {$p in $ins} { set _ in_$p } elseif {$p in $outs} { set _ out_$p } else { string tolower $p }
        }]
        append deck "Xdut [join $conn] $cell\n"
        foreach p $outs { append deck "Cl_$p out_$p 0 $load\n" }
        append deck ".temp [dict get $c temp]\n.options method=gear klu\n"
        append deck ".tran ${max_step}p [expr {[llength $seq] * $period}]n\n"
        for {set k 0} {$k < [llength $seq]} {incr k} {
            set ts [expr {($k + 1) * $period - 0.05}]
            foreach p $outs { append deck ".meas tran s${k}_$p find v(out_$p) at=${ts}n\n" }
        }
        append deck ".end\n"
        set log [zck::ngspice [file join $work $cname] $deck]
        set vals [zck::ngspice_values $log]
        set bad 0; set worst_hi $vdd; set worst_lo 0.0
        for {set k 0} {$k < [llength $seq]} {incr k} {
            foreach p $outs e [lindex $expect $k] {
                set key [string tolower s${k}_$p]
                if {![dict exists $vals $key]} { zck::die "no sample $key in the ngspice output" }
                set v [dict get $vals $key]
                if {$v > (1 - $rail_band) * $vdd} { set got 1 } elseif {$v < $rail_band * $vdd} { set got 0 } else { set got x }
                if {$e eq "1"} { set worst_hi [expr {min($worst_hi, $v)}] }
                if {$e eq "0"} { set worst_lo [expr {max($worst_lo, $v)}] }
                if {$got ne $e} {
                    incr bad
                    set from [expr {$k ? "from [join [lindex $seq [expr {$k - 1}]] {}] " : ""}]
                    zck::fault [format "%s %s: %sto %s=%s: %s = %.3f V (%s), model says %s" \
                        $cell $cname $from [join $ins {}] [join [lindex $seq $k] {}] $p $v $got $e]
                }
            }
        }
        puts [format "simcheck %s %s: %d samples, %d mismatches; lowest 1 = %.3f V, highest 0 = %.3f V (rail band %.0f %% of %.2f V)" \
            $cell $cname [expr {[llength $seq] * [llength $outs]}] $bad $worst_hi $worst_lo [expr {100 * $rail_band}] $vdd]
    }
    zck::finish "simcheck $cell"
} err]} {
    puts stderr "simcheck: $err\n$::errorInfo"
    exit 2
}
