# tcl/char/characterize.tcl -- NLDM characterization of one zocarry cell at one corner.
#   tclsh tcl/char/characterize.tcl ?-workers N? -maxcap CELL NETLIST MAXCAP
#   tclsh tcl/char/characterize.tcl ?-workers N? CELL CORNER NETLIST ?RESULTS? ?MAXCAP?
# NETLIST holds .subckt CELL (pins: inputs, VGND VNB VPB VPWR, outputs).  -maxcap
# searches each output's max_capacitance at the slow corner (a Tcl dict shared by the
# corners); the second form simulates every arc at every table point, the pin
# capacitances and the leakage per state (searching max_capacitance itself without
# MAXCAP).  RESULTS (default build/char/CORNER/CELL.tcl) is a Tcl dict read by liberty.tcl.
# ngspice runs in a CELL.run/ folder beside the output, one process at a time, one thread.
# A cell's own settings (cell.tcl char {...}, merged over zc::char::settings, recorded in
# the results) may add: batch_points N (the points go in fixed batches of N, each an
# ngspice process in its own folder; -workers N or ZC_CHAR_WORKERS run that many at
# once, one thread each, and the results do not depend on it), settle_per_arc 1 (with
# batch_points: each arc's windows from the settle allowance of its own cases, not its
# output's), preselect 1 (the tables
# only from the states worst at the two extreme table points: proc preselect), and
# compact_states 1 (the tables' states as indices into the results' state list).  Input
# states the cell leaves undefined (cell.tcl undefined) are never simulated, and an
# input with its own max_transition (cell.tcl pins) is probed at that slew in the
# max_capacitance search and checked up to it at the slow corner.
# Exit: 0 done, 1 a result is out of bounds (max transition at the slow corner, outputs
# against the functions), 2 set-up or tool error (also: an output that never settles), 3 nokit.
source [file join [file dirname [file normalize [info script]]] charlib.tcl]

namespace eval zc::char {}

# The deck around a control BODY: models, netlist, supplies, input sources, loads.
proc zc::char::deck {cell corner netlist body} {
    set c [corner $corner]
    set lines [list "* zocarry characterization: $cell at $corner (generated)"]
    lappend lines {*}[model_lines [dict get $c models]]
    lappend lines ".include \"[file normalize $netlist]\"" ".temp [dict get $c temp]"
    set nodes {}
    foreach p [subckt_ports $netlist $cell] {
        switch -- $p {
            VPWR - VPB { lappend nodes n_vpwr }
            VGND - VNB { lappend nodes 0 }
            default    { lappend nodes n_[string tolower $p] }
        }
    }
    lappend lines "xdut $nodes $cell" "v_pwr n_vpwr 0 [dict get $c vdd]"
    foreach p [inputs $cell] {
        set n [string tolower $p]
        lappend lines "v_$n n_$n 0 pwl(0 0 1 0)"
    }
    foreach p [outputs $cell] {
        set n [string tolower $p]
        lappend lines "c_$n n_$n 0 1f"
    }
    lappend lines ".options [setting solver]"
    lappend lines .control "set noaskquit" {*}$body .endc .end
    return "[join $lines \n]\n"
}

# The netlist as simulated: a copy of NETLIST in DIR in which every coupling capacitor
# below the setting coupling_floor_fF (between two nets that are not supply ports) is
# replaced by capacitors of the same value from each of its nodes to VGND: the total
# capacitance of every node is kept, the solver's matrix gets much sparser.  Returns
# {path count total_fF}.  A floor of 0 simulates NETLIST as it is.
proc zc::char::prepare_netlist {netlist dir} {
    variable power_pins
    set floor [setting coupling_floor_fF]
    if {$floor <= 0} { return [list [file normalize $netlist] 0 0.0] }
    set f [open $netlist]; set lines [split [read $f] \n]; close $f
    set out {}; set grounded {}; set n 0; set total 0.0
    foreach line $lines {
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$} $line -> name a b v]
            && $a ni $power_pins && $b ni $power_pins && $v < $floor} {
            incr n
            set total [expr {$total + $v}]
            foreach node [list $a $b] { dict set grounded $node [expr {[dict exists $grounded $node] ? [dict get $grounded $node] + $v : $v}] }
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set k 0
            dict for {node v} $grounded { lappend out [format "Cfloor%d %s VGND %.6gf" [incr k] $node $v] }
            set grounded {}
        }
        lappend out $line
    }
    file mkdir $dir
    set path [file join [file normalize $dir] [file tail $netlist]]
    set f [open $path w]; puts $f [join $out \n]; close $f
    return [list $path $n [format %.4f $total]]
}

# Check that the netlist's subckt has exactly the cell's pins.
proc zc::char::check_ports {cell netlist} {
    variable power_pins
    set want [lsort [concat [inputs $cell] [outputs $cell] $power_pins]]
    set have [lsort [subckt_ports $netlist $cell]]
    if {$want ne $have} { error "$netlist: subckt $cell has pins {$have}, expected {$want}" }
}

# Every measurement case of a cell: input, side state, output, sense.
proc zc::char::cases {cell} {
    set result {}
    foreach in [inputs $cell] {
        foreach out [outputs $cell] {
            foreach sc [sensitising $cell $in $out] {
                lassign $sc state sense
                # does the other output switch too (for the energy split)?  finals: the
                # level of every other output after the input rises and after it falls
                set others {}; set finals {}
                foreach o [outputs $cell] {
                    if {$o eq $out} continue
                    set fn [function $cell $o]
                    set y0 [eval_function $fn [dict merge $state [list $in 0]]]
                    set y1 [eval_function $fn [dict merge $state [list $in 1]]]
                    if {$y0 != $y1} { lappend others $o }
                    dict set finals $o [list $y1 $y0]
                }
                lappend result [dict create in $in out $out state $state sense $sense others $others finals $finals]
            }
        }
    }
    return $result
}

# Time step (ns, also the largest step) and the length of each edge's window (ns).
# TM may hold slope (ns/pF: the output's transition per load at this corner), settle
# (ns: the output's own delay allowance) and wscale (window multiplier, retries).
# Without a slope (the max_capacitance probes) the step follows the input ramp and the
# window allows settle_ns_per_pf per load.  The window must let the output settle
# (checked on every run); the step must resolve the fastest output edge that load
# allows (a lower bound: fast_fixed + slope/fast_divisor * LOAD).
proc zc::char::step_and_window {full load tm} {
    set side [setting side_load]
    set settle [expr {[dict exists $tm settle] ? [dict get $tm settle] : [setting settle_fixed_ns]}]
    set wscale [expr {[dict exists $tm wscale] ? [dict get $tm wscale] : 1}]
    if {![dict exists $tm slope]} {
        set step [expr {max(0.001, min(0.01, $full / 20.0))}]
        set w [expr {$full + $wscale * ($settle + [setting settle_ns_per_pf] * ($load + $side))}]
    } else {
        set slope [dict get $tm slope]
        set fastest [expr {[setting fast_fixed_ns] + $slope / [setting fast_divisor] * $load}]
        set step [expr {max(0.0005, min(0.05, $fastest / [setting steps_per_edge]))}]
        set w [expr {$full + $wscale * ($settle + [setting settle_factor] * $slope * ($load + $side))}]
    }
    return [list [format %.4g $step] [format %.6g $w]]
}

# Control lines of one point: two transients, each from the DC operating point of the
# state before its edge (so no edge inherits the charge its predecessor left on inner
# nodes): run 1 holds the input low and ramps it up, run 2 holds it high and ramps it
# down, with the 20-80 % time SLEW (ns), at t0; each has a window [t0, t0 + w].  The
# measured output carries LOAD (pF), the other output the side load.  Measurement
# names start with TAG; edge r/f names the output's edge, window 1/2 the run.
proc zc::char::tran_lines {cell cs slew load vdd tag what {tm {}}} {
    set side [setting side_load]
    set full [expr {$slew / 0.6}]
    lassign [step_and_window $full $load $tm] tstep w
    set t0 0.1
    set t1 [expr {$t0 + $w}]
    set in [string tolower [dict get $cs in]]
    set out [string tolower [dict get $cs out]]
    set vh [expr {$vdd * [zc::char::lib delay_threshold] / 100.0}]
    set vlo [expr {$vdd * [zc::char::lib slew_lower] / 100.0}]
    set vhi [expr {$vdd * [zc::char::lib slew_upper] / 100.0}]
    # run 1: the input rises; run 2: it falls.  Output edge of each run:
    if {[dict get $cs sense] eq "pos"} { set oedge {1 r 2 f} } else { set oedge {1 f 2 r} }
    set L {}
    dict for {p v} [dict get $cs state] {
        set lv [expr {$v ? $vdd : 0}]
        lappend L [format "alter @v_%s\[pwl\] = \[ 0 %g 1 %g \]" [string tolower $p] $lv $lv]
    }
    foreach o [outputs $cell] {
        set c [expr {[string tolower $o] eq $out ? $load : $side}]
        lappend L [format "alter @c_%s\[capacitance\] = %.7gp" [string tolower $o] $c]
    }
    foreach k {1 2} {
        set edge [dict get $oedge $k]
        lassign [expr {$k == 1 ? [list 0 $vdd rise] : [list $vdd 0 fall]}] from to ein
        lappend L [format "alter @v_%s\[pwl\] = \[ 0 %g %.6gn %g %.6gn %g \]" $in $from $t0 $from [expr {$t0 + $full}] $to]
        lappend L [format "tran %.4gn %.6gn 0 %.4gn" $tstep [expr {$t1 + 0.001}] $tstep]
        set oe [expr {$edge eq "r" ? "rise" : "fall"}]
        if {"delay" in $what} {
            lappend L [format "meas tran %s_d%s trig v(n_%s) val=%g %s=1 targ v(n_%s) val=%g %s=1" $tag $edge $in $vh $ein $out $vh $oe]
        }
        if {$edge eq "r"} {
            lappend L [format "meas tran %s_tr trig v(n_%s) val=%g rise=1 targ v(n_%s) val=%g rise=1" $tag $out $vlo $out $vhi]
        } else {
            lappend L [format "meas tran %s_tf trig v(n_%s) val=%g fall=1 targ v(n_%s) val=%g fall=1" $tag $out $vhi $out $vlo]
        }
        lappend L [format "meas tran %s_y%s find v(n_%s) at=%.6gn" $tag $edge $out $t1]
        if {"energy" in $what} {
            lappend L [format "meas tran %s_e%s integ i(v_pwr) from=%.6gn to=%.6gn" $tag $edge $t0 $t1]
            # supply current at the end of the window: the energy is complete only when
            # it is back near leakage (check_settled)
            # (averages over the last two settle_drift_ns: the trapezoidal rule rings by
            # +-0.1 uA at the large steps of large loads)
            set d [setting settle_drift_ns]
            lappend L [format "meas tran %s_i%s avg i(v_pwr) from=%.6gn to=%.6gn" $tag $edge [expr {$t1 - $d}] $t1]
            lappend L [format "meas tran %s_j%s avg i(v_pwr) from=%.6gn to=%.6gn" $tag $edge [expr {$t1 - 2 * $d}] [expr {$t1 - $d}]]
        }
        # every other output at the end of the window
        foreach o [expr {[dict exists $cs finals] ? [dict keys [dict get $cs finals]] : {}}] {
            lappend L [format "meas tran %s_w%d_%s find v(n_%s) at=%.6gn" $tag $k [string tolower $o] [string tolower $o] $t1]
        }
        if {"csettle" in $what} {
            # last time in the window that the supply current is outside +-settle_current
            # (missing when it never is: then the window start counts)
            set ith [expr {[setting settle_current_ua] * 1e-6}]
            lappend L [format "meas tran %s_c%dn when i(v_pwr)=%g rise=last from=%.6gn to=%.6gn" $tag $k [expr {-$ith}] $t0 $t1]
            lappend L [format "meas tran %s_c%dp when i(v_pwr)=%g fall=last from=%.6gn to=%.6gn" $tag $k $ith $t0 $t1]
        }
        if {"charge" in $what} {
            lappend L [format "meas tran %s_q%s integ i(v_%s) from=%.6gn to=%.6gn" $tag [expr {$k == 1 ? "r" : "f"}] $in $t0 $t1]
        }
        lappend L "destroy all"
    }
    return $L
}

# A delay (s) measured from its own input edge: each run holds one input edge and ends
# with its window, so the output's crossing lies within the window; it must also come
# after the input's 50 % point (else the arc's sense or side state is wrong).
proc zc::char::delay_of {vals tag edge what} {
    set d [value $vals ${tag}_d$edge $what]
    if {$d <= 0} { error "delay ${tag}_d$edge of [format %.4g $d] s: the output crossed before its input edge ($what)" }
    return $d
}

# Value of measurement KEY, or an error naming the case.
proc zc::char::value {vals key what} {
    if {![dict exists $vals $key]} { error "measurement $key missing ($what)" }
    dict get $vals $key
}

# Every edge's window must end with the timed output and every other output at their
# final levels (within settle_tolerance) and, where the energy is measured, with the
# supply current back within settle_current_ua of zero (leakage is some 10 pA): the
# internal nodes and the other output settle after the timed one, and their supply
# charge belongs to the edge.
proc zc::char::check_settled {vals tag cs vdd what} {
    set tol [expr {[setting settle_tolerance] * $vdd}]
    set yr [value $vals ${tag}_yr $what]
    set yf [value $vals ${tag}_yf $what]
    if {abs($yr - $vdd) > $tol || abs($yf) > $tol} {
        error "output not settled ($what): [dict get $cs out] ends at $yr V after rising, $yf V after falling"
    }
    dict for {o levels} [expr {[dict exists $cs finals] ? [dict get $cs finals] : {}}] {
        foreach k {1 2} level $levels {
            set y [value $vals ${tag}_w${k}_[string tolower $o] $what]
            if {abs($y - $level * $vdd) > $tol} {
                error "output not settled ($what): $o ends window $k at $y V, expected [expr {$level * $vdd}] V"
            }
        }
    }
    set ith [expr {[setting settle_current_ua] * 1e-6}]
    set imax [expr {[setting drift_current_ua] * 1e-6}]
    foreach edge {r f} {
        if {![dict exists $vals ${tag}_e$edge]} continue
        set i [value $vals ${tag}_i$edge $what]
        set j [value $vals ${tag}_j$edge $what]
        # settled: small, or a slow leakage-like drift (a floating stack node) below the cap
        set slow [expr {abs($j - $i) <= [setting drift_change] * abs($i)}]
        if {abs($i) > $ith && !($slow && abs($i) <= $imax)} {
            error "supply not settled ($what): [format %.3g $i] A over the end of the [dict get $cs out] [expr {$edge eq "r" ? "rise" : "fall"}] window ([format %.3g $j] A [setting settle_drift_ns] ns before)"
        }
    }
}

proc zc::char::case_name {cs} {
    return "[dict get $cs in]->[dict get $cs out] [when [dict get $cs state]]"
}

# Worst output transition (ns) per case at the largest input slew and LOAD, at CORNER:
# {tag -> transition}; CASES a list of case dicts, all measured in one ngspice run.
# The input slew (ns) of the transition probes of the cases related to input IN: the
# largest table slew, or the pin's own max_transition (cell.tcl pins) where it has one.
proc zc::char::probe_slew {cell in} {
    set mt [pin_max_transition $cell $in]
    expr {$mt ne "" ? $mt : [lindex [lib slew_index] end]}
}

proc zc::char::probe_transitions {cell netlist corner cases loads rundir} {
    set vdd [dict get [corner $corner] vdd]
    set points {}; set tags {}; set k 0
    foreach cs $cases load $loads {
        set tag m[incr k]
        set slew [probe_slew $cell [dict get $cs in]]
        lappend points [list $tag $cs $slew $load {}]
        lappend tags $tag $cs $load
    }
    set tms [dict map {o f} [dict get [cell_info $cell] outputs] {list}]
    set vals [lindex [run_points $cell $corner $netlist $points $tms $vdd $rundir {}] 0]
    set result {}
    foreach {tag cs load} $tags {
        set what "transition probe [case_name $cs] at $load pF, $corner"
        check_settled $vals $tag $cs $vdd $what
        lappend result [expr {max([value $vals ${tag}_tr $what], [value $vals ${tag}_tf $what]) * 1e9}]
    }
    return $result
}

# max_capacitance of every output: the load at which the worst output transition at
# the largest input slew reaches default_max_transition at the slow corner.  Every
# case at the two probe loads, then secant steps (a fixed number) on the worst case
# of each output; the result is rounded down to three significant digits.
# Returns a dict: max_capacitance, slew_per_load (ns/pF, slow corner), worst_case, probes.
proc zc::char::max_capacitance {cell netlist dir} {
    set corner [setting maxcap_corner]
    set limit [lib default_max_transition]
    lassign [setting maxcap_probe] l1 l2
    set cs_list {}; set ld_list {}
    foreach cs [cases $cell] {
        foreach l [list $l1 $l2] { lappend cs_list $cs; lappend ld_list $l }
    }
    set tr [probe_transitions $cell $netlist $corner $cs_list $ld_list [file join $dir maxcap0]]
    # worst case per output at the larger probe; worst transition per output and load
    set worst {}; set pts {}
    foreach cs $cs_list l $ld_list t $tr {
        set o [dict get $cs out]
        if {![dict exists $pts $o $l] || $t > [dict get $pts $o $l]} { dict set pts $o $l $t }
        if {$l == $l2 && (![dict exists $worst $o] || $t > [lindex [dict get $worst $o] 1])} {
            dict set worst $o [list $cs $t]
        }
    }
    for {set round 1} {$round <= [setting maxcap_rounds]} {incr round} {
        set cs_list {}; set ld_list {}
        dict for {o p} $pts {
            # secant through the two probes nearest the limit
            set near [lsort -real -index 1 [lmap l [dict keys $p] {list $l [expr {abs([dict get $p $l] - $limit)}]}]]
            lassign [lindex $near 0] la; lassign [lindex $near 1] lb
            set ta [dict get $p $la]; set tb [dict get $p $lb]
            set est [format %.6g [expr {$la + ($limit - $ta) * ($lb - $la) / ($tb - $ta)}]]
            dict set slope $o [expr {($tb - $ta) / ($lb - $la)}]
            dict set estimate $o $est
            lappend cs_list [lindex [dict get $worst $o] 0]; lappend ld_list $est
        }
        if {$round == [setting maxcap_rounds]} break
        set tr [probe_transitions $cell $netlist $corner $cs_list $ld_list [file join $dir maxcap$round]]
        foreach cs $cs_list l $ld_list t $tr { dict set pts [dict get $cs out] $l $t }
    }
    set result [dict create]
    dict for {o est} $estimate {
        set est [expr {$est * [setting maxcap_margin]}]
        set digits [expr {2 - int(floor(log10($est)))}]
        set scale [expr {pow(10, $digits)}]
        dict set result max_capacitance $o [format %.${digits}f [expr {floor($est * $scale) / $scale}]]
        dict set result slew_per_load $o [format %.4g [dict get $slope $o]]
        dict set result worst_case $o [lindex [dict get $worst $o] 0]
        dict set result probes $o [dict map {l t} [dict get $pts $o] {num $t}]
    }
    return $result
}

# Output transition per load (ns/pF) at CORNER, from the worst case of each output at
# two loads (the slow corner's figures are used as they are).
proc zc::char::corner_slopes {cell netlist corner mc dir} {
    if {$corner eq [setting maxcap_corner]} { return [dict get $mc slew_per_load] }
    set cs_list {}; set ld_list {}
    dict for {o cs} [dict get $mc worst_case] {
        set m [dict get $mc max_capacitance $o]
        foreach l [list [expr {$m / 4.0}] $m] { lappend cs_list $cs; lappend ld_list $l }
    }
    set tr [probe_transitions $cell $netlist $corner $cs_list $ld_list [file join $dir slope]]
    set slopes {}
    foreach {cs -} $cs_list {l1 l2} $ld_list {t1 t2} $tr {
        dict set slopes [dict get $cs out] [format %.4g [expr {($t2 - $t1) / ($l2 - $l1)}]]
    }
    return $slopes
}

# Settle allowance (ns) of every output at CORNER: all cases at the smallest slew and
# load with long windows (probe_settle_ns); the allowance is the larger of
# settle_delay_factor x the worst delay and the latest time (from the window start) at
# which the supply current of any of its cases is still outside settle_current_ua (the
# other output and the internal nodes settle after the timed output), plus
# settle_fixed_ns.  SLOPES: output -> transition per load (ns/pF).
proc zc::char::settle_times {cell netlist corner slopes dir} {
    set vdd [dict get [corner $corner] vdd]
    set slew [lindex [lib slew_index] 0]
    set load [lindex [setting load_fixed] 0]
    set points {}; set k 0; set tags {}
    foreach cs [cases $cell] {
        set tag m[incr k]
        lappend points [list $tag $cs $slew $load {delay energy csettle}]
        lappend tags $tag $cs
    }
    set tms [dict map {o b} $slopes {dict create slope $b settle [setting probe_settle_ns]}]
    lassign [run_points $cell $corner $netlist $points $tms $vdd [file join $dir settle] {}] vals retried
    if {$retried} { error "settle probe at $corner: $retried cases needed longer windows than probe_settle_ns" }
    variable settle_probe [list $tags $vals]
    set worst {}; set worst_arc {}
    foreach {tag cs} $tags {
        set what "settle probe [case_name $cs], $corner"
        check_settled $vals $tag $cs $vdd $what
        set d [expr {[setting settle_delay_factor] * max([delay_of $vals $tag r $what], [delay_of $vals $tag f $what]) * 1e9}]
        # each edge's run starts its window at t0 = 0.1 ns (tran_lines)
        foreach k {1 2} {
            foreach s {n p} {
                if {[dict exists $vals ${tag}_c$k$s]} {
                    set d [expr {max($d, [dict get $vals ${tag}_c$k$s] * 1e9 - 0.1)}]
                }
            }
        }
        set o [dict get $cs out]
        if {![dict exists $worst $o] || $d > [dict get $worst $o]} { dict set worst $o $d }
        # the same allowance per arc (settle_per_arc): the worst of the arc's own cases
        set a "[dict get $cs in] $o"
        if {![dict exists $worst_arc $a] || $d > [dict get $worst_arc $a]} { dict set worst_arc $a $d }
    }
    variable settle_arc [dict map {a d} $worst_arc {format %.4g [expr {$d + [setting settle_fixed_ns]}]}]
    return [dict map {o d} $worst {format %.4g [expr {$d + [setting settle_fixed_ns]}]}]
}

# Run the transients of POINTS (list of {tag case slew load what}) in one ngspice
# process, then those whose output had not settled again with windows twice as long,
# a fixed number of times (settle_retries); EXTRA control lines go into the first run.
# Returns {values retried}: every measurement by name, and how many points were rerun.
proc zc::char::run_points {cell corner netlist points tms vdd dir extra} {
    if {[setting_or batch_points 0] > 0} {
        return [run_points_batched $cell $corner $netlist $points $tms $vdd $dir $extra]
    }
    set pending $points
    set vals {}; set retried 0
    for {set attempt 0} {$attempt <= [setting settle_retries]} {incr attempt} {
        set body {}
        foreach p $pending {
            lassign $p tag cs slew load what
            set tm [dict get $tms [dict get $cs out]]
            dict set tm wscale [expr {2 ** $attempt}]
            lappend body {*}[tran_lines $cell $cs $slew $load $vdd $tag $what $tm]
        }
        if {$attempt == 0} { lappend body {*}$extra }
        set v [parse_values [run_ngspice [file join $dir run$attempt] [deck $cell $corner $netlist $body]]]
        if {$attempt == 0} { set vals $v }
        set next {}
        foreach p $pending {
            lassign $p tag cs
            if {$attempt < [setting settle_retries] && [catch {check_settled $v $tag $cs $vdd ""}]} {
                lappend next $p
                continue
            }
            dict for {key value} $v { if {[string match ${tag}_* $key]} { dict set vals $key $value } }
        }
        set pending $next
        incr retried [llength $next]
        if {![llength $pending]} break
    }
    return [list $vals $retried]
}

# The run folder DIR of NETLIST is removed before a run; a batched cell's (batch_points)
# is kept when it holds the same simulated netlist (prepare_netlist, byte for byte): then
# a batch whose deck is the one a finished ngspice run in its folder already simulated
# (deck.sp and .spiceinit byte for byte, exit 0) is not simulated again (run_decks), its
# output is read as it is.  ngspice runs with one thread are deterministic, so the results
# are those of a fresh run; an interrupted run continues where it stopped.
proc zc::char::clear_run_dir {netlist dir} {
    if {[setting_or batch_points 0] <= 0} { file delete -force $dir; return }
    set tmp $dir.check
    file delete -force $tmp
    set new [lindex [prepare_netlist $netlist $tmp] 0]
    set old [file join [file normalize $dir] [file tail $netlist]]
    set same 0
    if {[file exists $old]} {
        set f [open $new]; set a [read $f]; close $f
        set f [open $old]; set b [read $f]; close $f
        set same [expr {$a eq $b}]
    }
    file delete -force $tmp
    if {!$same} { file delete -force $dir }
}

# Worker processes: how many ngspice runs of a batched cell go at once (option -workers N
# or ZC_CHAR_WORKERS, default 1); each has its own run folder and one thread.
proc zc::char::workers {} {
    variable workers
    if {[info exists workers]} { return $workers }
    if {[info exists ::env(ZC_CHAR_WORKERS)] && [string is integer -strict $::env(ZC_CHAR_WORKERS)] && $::env(ZC_CHAR_WORKERS) > 0} {
        return $::env(ZC_CHAR_WORKERS)
    }
    return 1
}

# Run DECKS (list of {folder deck}) with at most [workers] ngspice processes at once,
# each in its own folder with a one-thread .spiceinit; return their standard outputs in
# the order of DECKS.
proc zc::char::run_decks {decks} {
    set n [workers]
    set queue {}; set todo {}
    variable cached_runs
    if {![info exists cached_runs]} { set cached_runs 0 }
    set init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    foreach d $decks {
        lassign $d dir deck
        lappend queue $dir
        # the same deck already simulated in this folder (clear_run_dir kept it)
        if {[catch {
            set f [open [file join $dir deck.sp]]; set olddeck [read $f]; close $f
            set f [open [file join $dir .spiceinit]]; set oldinit [read $f]; close $f
            set f [open [file join $dir rc]]; set oldrc [string trim [read $f]]; close $f
        }] == 0 && $olddeck eq $deck && $oldinit eq $init && $oldrc eq "0" && [file exists [file join $dir ngspice.out]]} {
            incr cached_runs
            continue
        }
        file delete -force $dir
        file mkdir $dir
        set f [open [file join $dir .spiceinit] w]; puts -nonewline $f $init; close $f
        set f [open [file join $dir deck.sp] w]; puts -nonewline $f $deck; close $f
        lappend todo $dir
    }
    set ::env(OMP_NUM_THREADS) 1
    set running {}
    set fresh $todo
    while {[llength $todo] || [llength $running]} {
        while {[llength $todo] && [llength $running] < $n} {
            set todo [lassign $todo dir]
            # (times: the shell's children's CPU time, summed into cpu_seconds for the log)
            exec sh -c {cd "$1" && ngspice -b deck.sp > ngspice.out 2> ngspice.err; echo $? > rc.tmp; times > cpu; mv rc.tmp rc} sh $dir &
            lappend running $dir
        }
        after 200
        set still {}
        foreach dir $running {
            if {![file exists [file join $dir rc]]} { lappend still $dir }
        }
        set running $still
    }
    set outs {}
    variable cpu_seconds
    if {![info exists cpu_seconds]} { set cpu_seconds 0.0 }
    foreach dir $queue {
        set f [open [file join $dir rc]]; set rc [string trim [read $f]]; close $f
        if {$dir in $fresh} {
            set f [open [file join $dir cpu]]; set t [split [string trim [read $f]] \n]; close $f
            foreach x [lindex $t end] {
                if {[regexp {^(\d+)m([\d.]+)s$} $x -> m sec]} { set cpu_seconds [expr {$cpu_seconds + 60 * $m + $sec}] }
            }
        }
        set f [open [file join $dir ngspice.out]]; set out [read $f]; close $f
        if {$rc ne "0"} {
            set f [open [file join $dir ngspice.err]]; set err [read $f]; close $f
            error "ngspice failed in $dir (exit $rc)\n[string range $err 0 2000]"
        }
        lappend outs $out
    }
    return $outs
}

# run_points for a cell whose settings give batch_points > 0: the points go in fixed
# batches of batch_points (in the order given), each batch one ngspice process in its
# own folder (DIR/runATTEMPT/bK); EXTRA is a batch of its own after them.  The batches
# do not depend on the number of workers, so neither do the results: every point is
# simulated in the same process history whatever the number of workers.
proc zc::char::run_points_batched {cell corner netlist points tms vdd dir extra} {
    set size [setting batch_points]
    set pending $points
    set vals {}; set retried 0
    for {set attempt 0} {$attempt <= [setting settle_retries]} {incr attempt} {
        set decks {}; set k 0
        for {set b 0} {$b < [llength $pending]} {incr b $size} {
            set body {}
            foreach p [lrange $pending $b [expr {$b + $size - 1}]] {
                lassign $p tag cs slew load what
                # an arc's own allowance where TMS has one (settle_per_arc), else the output's
                set akey "[dict get $cs in] [dict get $cs out]"
                set tm [dict get $tms [expr {[dict exists $tms $akey] ? $akey : [dict get $cs out]}]]
                dict set tm wscale [expr {2 ** $attempt}]
                lappend body {*}[tran_lines $cell $cs $slew $load $vdd $tag $what $tm]
            }
            lappend decks [list [file join $dir run$attempt b[incr k]] [deck $cell $corner $netlist $body]]
        }
        if {$attempt == 0 && [llength $extra]} {
            lappend decks [list [file join $dir run$attempt b[incr k]] [deck $cell $corner $netlist $extra]]
        }
        # every transient run (two per point), retries included: tran_runs
        variable tran_runs
        if {![info exists tran_runs]} { set tran_runs 0 }
        incr tran_runs [expr {2 * [llength $pending]}]
        set v {}; set bytag {}
        foreach out [run_decks $decks] {
            dict for {key value} [parse_values $out] {
                dict set v $key $value
                dict lappend bytag [lindex [split $key _] 0] $key $value
            }
        }
        if {$attempt == 0} { set vals $v }
        set next {}
        foreach p $pending {
            lassign $p tag cs
            if {$attempt < [setting settle_retries] && [catch {check_settled $v $tag $cs $vdd ""}]} {
                lappend next $p
                continue
            }
            if {$attempt > 0 && [dict exists $bytag $tag]} {
                foreach {key value} [dict get $bytag $tag] { dict set vals $key $value }
            }
        }
        set pending $next
        incr retried [llength $next]
        if {![llength $pending]} break
    }
    return [list $vals $retried]
}

proc zc::char::write_dict {file header d} {
    file mkdir [file dirname $file]
    set f [open $file.tmp w]
    puts $f "# $header"
    dict for {k v} $d { puts $f [list $k $v] }
    close $f
    return $file.tmp
}

# characterize.tcl -maxcap CELL NETLIST OUT: the max_capacitance search alone, so
# that every corner's run of a cell can share it.
proc zc::char::maxcap_main {argv} {
    lassign $argv cell netlist out
    zc::require_kit
    apply_cell_settings $cell
    set sources [expr {[dict exists [cell_info $cell] char] ? [sources_hash $cell] : ""}]
    check_ports $cell $netlist
    set start [clock milliseconds]
    set dir [file join [file dirname $out] $cell.run]
    clear_run_dir $netlist $dir
    lassign [prepare_netlist $netlist $dir] simnet nfloor cfloor
    set mc [max_capacitance $cell $simnet $dir]
    dict set mc coupling_floor [list count $nfloor total_fF $cfloor]
    dict set mc cell $cell
    dict set mc netlist [file tail $netlist]
    if {[dict exists [cell_info $cell] char]} {
        dict set mc settings [list {*}$zc::char::settings]
        set pinmt {}
        foreach in [inputs $cell] {
            set mt [pin_max_transition $cell $in]
            if {$mt ne ""} { dict set pinmt $in $mt }
        }
        if {[dict size $pinmt]} { dict set mc pin_max_transition $pinmt }
        if {[info exists zc::char::tran_runs]} { dict set mc tran_count $zc::char::tran_runs }
        dict set mc sources $sources
    }
    file rename -force [write_dict $out "zocarry max_capacitance search: $cell (generated by tcl/char/characterize.tcl)" $mc] $out
    puts "$cell: max_capacitance [dict get $mc max_capacitance] pF at [setting maxcap_corner],\
          [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s -> $out"
    variable cpu_seconds
    if {[info exists cpu_seconds]} { puts "$cell maxcap: [workers] workers, ngspice CPU [format %.1f $cpu_seconds] s ($zc::char::cached_runs batches read from an earlier run of the same deck)" }
}

# One case's record at one point: delays and transitions (ns), internal energy (pJ: the
# supply energy of the edge minus 1/2 C V^2 of every load that switched).
proc zc::char::record_of {vals tag cs load vdd what} {
    set ns 1e9
    set rec [dict create \
        cell_rise [expr {[delay_of $vals $tag r $what] * $ns}] \
        cell_fall [expr {[delay_of $vals $tag f $what] * $ns}] \
        rise_transition [expr {[value $vals ${tag}_tr $what] * $ns}] \
        fall_transition [expr {[value $vals ${tag}_tf $what] * $ns}]]
    set eload [expr {0.5 * $load * $vdd * $vdd}]
    foreach oo [dict get $cs others] { set eload [expr {$eload + 0.5 * [setting side_load] * $vdd * $vdd}] }
    foreach edge {r f} name {rise_power fall_power} {
        dict set rec $name [expr {-[value $vals ${tag}_e$edge $what] * 1e12 * $vdd - $eload}]
    }
    return $rec
}

# Worst-state pre-selection: every case at the table's two extreme points, A (smallest
# slew and load: the settle probe's runs, settle_times, same slew, load and step, a
# longer window) and B (largest slew and load, run here); per timing group and table
# quantity the state worst at A and the one worst at B are kept, and per arc and energy
# table the state the tables' own rule picks (a state in which no other output
# switches first, then the largest) at A and at B.  The input capacitances are measured
# here as well: every input and side state once at the capacitance point (cap_*: there
# every output carries 3.4 fF = side_load, whatever output is timed).
# Returns {kept caps pre}: kept case indices (ascending), caps as main's, pre the record.
proc zc::char::preselect {cell netlist corner cases slews loads tms vdd dir} {
    variable settle_probe
    lassign $settle_probe stags svals
    set ci [setting cap_slew_index]; set cj [setting cap_load_index]
    set li [expr {[llength $slews] - 1}]
    set points {}; set k 0
    foreach cs $cases {
        set o [dict get $cs out]
        lappend points [list mp[incr k] $cs [lindex $slews $li] [lindex [dict get $loads $o] end] {delay energy}]
    }
    set capcases {}
    foreach cs $cases {
        set key "[dict get $cs in] [when [dict get $cs state]]"
        if {![dict exists $capcases $key]} { dict set capcases $key $cs }
    }
    set k 0
    dict for {key cs} $capcases {
        set o [dict get $cs out]
        if {[lindex [dict get $loads $o] $cj] != [setting side_load]} { error "capacitance point: load index $cj is not the side load" }
        lappend points [list mq[incr k] $cs [lindex $slews $ci] [lindex [dict get $loads $o] $cj] {charge}]
    }
    lassign [run_points $cell $corner $netlist $points $tms $vdd [file join $dir preselect] {}] vals retried
    # records at A and B
    set quantities {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    set recs {}
    set k 0
    foreach cs $cases {
        incr k
        set o [dict get $cs out]
        set stag [lindex $stags [expr {2 * ($k - 1)}]]
        set what "pre-selection A [case_name $cs], $corner"
        check_settled $svals $stag $cs $vdd $what
        set ra [record_of $svals $stag $cs [lindex [dict get $loads $o] 0] $vdd $what]
        set what "pre-selection B [case_name $cs], $corner"
        check_settled $vals mp$k $cs $vdd $what
        set rb [record_of $vals mp$k $cs [lindex [dict get $loads $o] end] $vdd $what]
        lappend recs [list $ra $rb]
    }
    # input capacitances: the largest charge over the side states
    set caps {}
    set k 0
    dict for {key cs} $capcases {
        incr k
        set in [dict get $cs in]
        set what "capacitance [case_name $cs], $corner"
        check_settled $vals mq$k $cs $vdd $what
        foreach edge {r f} name {rise_capacitance fall_capacitance} {
            set q [expr {abs([value $vals mq${k}_q$edge $what]) * 1e12 / $vdd}]
            if {![dict exists $caps $in $name] || $q > [lindex [dict get $caps $in $name] 0]} {
                dict set caps $in $name [list $q [when [dict get $cs state]]]
            }
        }
    }
    # the worst states
    set kept {}
    set byarc {}
    set k 0
    foreach cs $cases { dict lappend byarc "[dict get $cs in] [dict get $cs out]" $k; incr k }
    dict for {key idx} $byarc {
        lassign $key in o
        foreach g [arc_groups $cell $in $o] {
            set ws [lmap st [dict get $g states] {when $st}]
            set gidx [lmap k $idx { if {[when [dict get [lindex $cases $k] state]] ni $ws} continue; set k }]
            foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                foreach p {0 1} {
                    set best ""
                    foreach k $gidx {
                        set v [dict get [lindex $recs $k $p] $tab]
                        if {$best eq "" || $v > [lindex $best 0]} { set best [list $v $k] }
                    }
                    dict set kept [lindex $best 1] 1
                }
            }
        }
        foreach tab {rise_power fall_power} {
            foreach p {0 1} {
                set cur ""
                foreach k $idx {
                    set cs [lindex $cases $k]
                    set v [dict get [lindex $recs $k $p] $tab]
                    set pref [expr {[llength [dict get $cs others]] == 0 ? 1 : 0}]
                    if {$cur eq "" || $pref > [lindex $cur 2] || ($pref == [lindex $cur 2] && $v > [lindex $cur 0])} {
                        set cur [list $v $k $pref]
                    }
                }
                dict set kept [lindex $cur 1] 1
            }
        }
    }
    set kept [lsort -integer [dict keys $kept]]
    set pre [dict create points [list [list 0 0] [list $li [expr {[setting load_points] - 1}]]] \
        quantities $quantities \
        cases [lmap cs $cases {list [dict get $cs in] [dict get $cs out] [when [dict get $cs state]]}] \
        values [lmap r $recs {lmap rec $r {lmap q $quantities {num [dict get $rec $q]}}}] \
        kept $kept retried $retried points_run [llength $points]]
    return [list $kept $caps $pre]
}

# A table as rows over index_1 (slew), and its states, from TABS (i -> j -> {value state}).
proc zc::char::rows_of {tabs slews} {
    set rows {}; set srows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}; set srow {}
        for {set j 0} {$j < [setting load_points]} {incr j} {
            lassign [dict get $tabs $i $j] v st
            lappend row [num $v]; lappend srow $st
        }
        lappend rows $row; lappend srows $srow
    }
    list $rows $srows
}

proc zc::char::main {argv} {
    if {[lindex $argv 0] eq "-workers"} {
        variable workers [lindex $argv 1]
        if {![string is integer -strict $workers] || $workers < 1} { error "-workers wants a positive number, not '$workers'" }
        set argv [lrange $argv 2 end]
    }
    if {[lindex $argv 0] eq "-maxcap" && [llength $argv] == 4} {
        maxcap_main [lrange $argv 1 end]
        return
    }
    if {[llength $argv] < 3 || [llength $argv] > 5} {
        puts stderr "usage: tclsh characterize.tcl CELL CORNER NETLIST ?RESULTS? ?MAXCAP?\n       tclsh characterize.tcl -maxcap CELL NETLIST OUT"
        exit 2
    }
    lassign $argv cell corner netlist resfile mcfile
    zc::require_kit
    apply_cell_settings $cell
    # a cell with its own settings records the hash of the files its results depend on
    # (taken before the run: mk/views.mk compares it when it reuses committed results)
    set sources [expr {[dict exists [cell_info $cell] char] ? [sources_hash $cell] : ""}]
    if {$resfile eq ""} { set resfile [results_file $corner $cell] }
    set start [clock milliseconds]
    set c [corner $corner]
    set vdd [dict get $c vdd]
    check_ports $cell $netlist
    set dir [file join [file dirname $resfile] $cell.run]
    clear_run_dir $netlist $dir
    file mkdir $dir
    lassign [prepare_netlist $netlist $dir] simnet nfloor cfloor

    if {$mcfile ne ""} {
        set mc [read_results $mcfile]
        if {[dict get $mc cell] ne $cell} { error "$mcfile is the search of [dict get $mc cell], not $cell" }
    } else {
        set mc [max_capacitance $cell $simnet $dir]
    }
    set maxcap [dict get $mc max_capacitance]
    puts "$cell: max_capacitance $maxcap pF (worst transition at slew [lindex [lib slew_index] end] ns, [setting maxcap_corner])"
    set slope [corner_slopes $cell $simnet $corner $mc $dir]

    set slews [lib slew_index]
    set loads {}
    dict for {o m} $maxcap { dict set loads $o [load_index $m] }
    set cases [cases $cell]
    set ci [setting cap_slew_index]; set cj [setting cap_load_index]
    set settle [settle_times $cell $simnet $corner $slope $dir]
    set tms [dict map {o b} $slope {dict create slope $b settle [dict get $settle $o]}]
    # settle_per_arc 1 (batched cells): each arc's windows from the worst of its own
    # cases in the settle probe, not of every case of its output (every window is still
    # checked and retried, check_settled)
    set perarc [setting_or settle_per_arc 0]
    if {$perarc} {
        if {[setting_or batch_points 0] <= 0} { error "settle_per_arc needs batch_points" }
        dict for {a d} $zc::char::settle_arc {
            dict set tms $a [dict create slope [dict get $slope [lindex $a 1]] settle $d]
        }
    }
    # pre-selection (settings: preselect 1): every case at the two extreme table points,
    # the tables only from the states worst at either of them; the input capacitances
    # from a run of their own (every input and side state)
    set presel [setting_or preselect 0]
    set tcases $cases
    if {$presel} {
        lassign [preselect $cell $simnet $corner $cases $slews $loads $tms $vdd $dir] kept caps pre
        set tcases [lmap k $kept {lindex $cases $k}]
        puts "$cell $corner: pre-selection keeps [llength $kept] of [llength $cases] cases"
    }

    # every case at every table point, and the leakage operating points (first run only)
    set points {}; set k 0; set tags {}
    foreach cs $tcases {
        set o [dict get $cs out]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength [dict get $loads $o]]} {incr j} {
                set what {delay energy}
                if {!$presel && $i == $ci && $j == $cj} { lappend what charge }
                set tag m[incr k]
                lappend points [list $tag $cs [lindex $slews $i] [lindex [dict get $loads $o] $j] $what]
                lappend tags [list $tag $cs $i $j]
            }
        }
    }
    set states [defined_states $cell]
    set body {}
    set s 0
    foreach st $states {
        dict for {p v} $st {
            set lv [expr {$v ? $vdd : 0}]
            lappend body [format "alter @v_%s\[pwl\] = \[ 0 %g 1 %g \]" [string tolower $p] $lv $lv]
        }
        lappend body op "let mlk${s} = -v_pwr#branch * $vdd" "print mlk${s}"
        foreach o [outputs $cell] {
            set on [string tolower $o]
            lappend body "let mlo${s}_$on = v(n_$on)" "print mlo${s}_$on"
        }
        lappend body "destroy all"
        incr s
    }
    lassign [run_points $cell $corner $simnet $points $tms $vdd [file join $dir table] $body] vals retried

    # per case and point: delays, transitions (ns), internal energy (pJ), input charge
    # (with the pre-selection the input capacitances came from its own runs)
    set recs {}; set arcs {}; set faults {}
    if {!$presel} { set caps {} }
    foreach t $tags {
        lassign $t tag cs i j
        set in [dict get $cs in]; set o [dict get $cs out]
        set load [lindex [dict get $loads $o] $j]
        set what "[case_name $cs] at slew [lindex $slews $i] ns, load $load pF"
        check_settled $vals $tag $cs $vdd $what
        set rec [record_of $vals $tag $cs $load $vdd $what]
        # timing tables: every state's own record, grouped into arcs below
        dict set recs "$in $o" [when [dict get $cs state]] $i $j $rec
        # internal energy per related pin (as hd: no conditions): the worst over the
        # states, for SUM over the states in which the carry does not switch, if any
        set pref [expr {[llength [dict get $cs others]] == 0 ? 1 : 0}]
        foreach key {rise_power fall_power} {
            set val [dict get $rec $key]
            set cur [expr {[dict exists $arcs "$in $o" $key $i $j] ? [dict get $arcs "$in $o" $key $i $j] : ""}]
            set replace [expr {$cur eq "" || $pref > [lindex $cur 2] || ($pref == [lindex $cur 2] && $val > [lindex $cur 0])}]
            if {$replace} { dict set arcs "$in $o" $key $i $j [list $val [when [dict get $cs state]] $pref] }
        }
        if {!$presel && $i == $ci && $j == $cj} {
            foreach edge {r f} name {rise_capacitance fall_capacitance} {
                # charge the input source delivered on its own edge / swing: pF
                set q [expr {abs([value $vals ${tag}_q$edge $what]) * 1e12 / $vdd}]
                if {![dict exists $caps $in $name] || $q > [lindex [dict get $caps $in $name] 0]} {
                    dict set caps $in $name [list $q [when [dict get $cs state]]]
                }
            }
        }
    }
    # timing arcs (charlib arc_groups): each table the worst over the states the arc
    # covers, every quantity on its own (a transition is not taken from the state of
    # the worst delay)
    set groups {}
    dict for {key bystate} $recs {
        lassign $key in o
        set gl {}
        foreach g [arc_groups $cell $in $o] {
            set gd [dict create when [dict get $g when] sense [dict get $g sense]]
            foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [setting load_points]} {incr j} {
                        set best ""
                        foreach st [dict get $g states] {
                            set w [when $st]
                            # pre-selection: only the kept states have records
                            if {$presel && ![dict exists $bystate $w]} continue
                            if {![dict exists $bystate $w $i $j]} { error "no record of $in->$o at $w, point $i $j" }
                            set v [dict get $bystate $w $i $j $tab]
                            if {$best eq "" || $v > [lindex $best 0]} { set best [list $v $w] }
                        }
                        if {$best eq ""} { error "no record of $in->$o in any state of its group, point $i $j" }
                        dict set gd $tab $i $j $best
                    }
                }
            }
            dict set gd sdf_cond [expr {[dict get $g when] eq "" ? "" : [sdf_cond [lindex [dict get $g states] 0]]}]
            lappend gl $gd
        }
        dict set groups $key $gl
    }

    # leakage per input state (nW); the simulated outputs must match the functions
    set leakage {}
    set s 0
    foreach st $states {
        set p [expr {[value $vals mlk$s "leakage [when $st]"] * 1e9}]
        dict set leakage [when $st] [expr {$p}]
        foreach o [outputs $cell] {
            set v [value $vals mlo${s}_[string tolower $o] "output [when $st]"]
            set want [eval_function [function $cell $o] $st]
            if {abs($v - ($want ? $vdd : 0)) > 0.05 * $vdd} {
                lappend faults "$o is $v V at [when $st], function says $want"
            }
        }
        incr s
    }

    # slow-corner limit: the transition at the largest slew and max_capacitance
    # (an input with its own max_transition: every table slew up to it)
    if {$corner eq [setting maxcap_corner]} {
        dict for {key gl} $groups {
            set mt [pin_max_transition $cell [lindex $key 0]]
            if {$mt eq ""} {
                set rows [list [expr {[llength $slews] - 1}]]
            } else {
                set rows {}
                for {set i 0} {$i < [llength $slews]} {incr i} { if {[lindex $slews $i] <= $mt} { lappend rows $i } }
            }
            foreach g $gl {
                foreach tr {rise_transition fall_transition} {
                    foreach i $rows {
                        set v [lindex [dict get $g $tr $i [expr {[setting load_points] - 1}]] 0]
                        if {$v > [lib default_max_transition]} {
                            lappend faults "$key [dict get $g when] $tr [format %.4f $v] ns at max_capacitance[expr {$mt eq "" ? "" : " and slew [lindex $slews $i] ns"}] exceeds [lib default_max_transition] ns"
                        }
                    }
                }
            }
        }
    }

    # results: numbers as fixed strings, tables as rows over index_1 (slew)
    set res [dict create cell $cell corner $corner vdd $vdd temp [dict get $c temp] \
        models [dict get $c models] netlist [file tail $netlist] settings [list {*}$zc::char::settings] \
        slew_index $slews max_capacitance $maxcap load_index $loads]
    dict set res maxcap_probes [dict get $mc probes]
    dict set res coupling_floor [list count $nfloor total_fF $cfloor]
    dict set res slew_per_load $slope
    dict set res settle_ns $settle
    if {$perarc} { dict set res settle_arc_ns $zc::char::settle_arc }
    # compact_states: the tables' states as indices into one list (res states)
    set compact [setting_or compact_states 0]
    set slist {}
    if {$compact} {
        foreach cs $cases {
            set w [when [dict get $cs state]]
            if {![dict exists $slist $w]} { dict set slist $w [dict size $slist] }
        }
        dict set res states [dict keys $slist]
    }
    set pinmt {}
    foreach in [inputs $cell] {
        set mt [pin_max_transition $cell $in]
        if {$mt ne ""} { dict set pinmt $in $mt }
    }
    if {[dict size $pinmt]} { dict set res pin_max_transition $pinmt }
    dict for {key a} $arcs {
        lassign $key in o
        set arc [dict create related_pin $in pin $o]
        foreach tab {rise_power fall_power} {
            lassign [rows_of [dict get $a $tab] $slews] rows srows
            if {$compact} { set srows [lmap r $srows {lmap w $r {dict get $slist $w}}] }
            dict set arc $tab $rows
            dict set arc ${tab}_state $srows
        }
        set tl {}
        foreach g [dict get $groups $key] {
            set td [dict create when [dict get $g when] sdf_cond [dict get $g sdf_cond] \
                timing_sense [expr {[dict get $g sense] eq "pos" ? "positive_unate" : "negative_unate"}]]
            foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                lassign [rows_of [dict get $g $tab] $slews] rows srows
                if {$compact} { set srows [lmap r $srows {lmap w $r {dict get $slist $w}}] }
                dict set td $tab $rows
                dict set td ${tab}_state $srows
            }
            lappend tl $td
        }
        dict set arc timing $tl
        dict set res arcs $key $arc
    }
    dict for {in cd} $caps {
        set r [lindex [dict get $cd rise_capacitance] 0]; set f [lindex [dict get $cd fall_capacitance] 0]
        dict set res pins $in [dict create capacitance [num [expr {($r + $f) / 2.0}]] \
            rise_capacitance [num $r] fall_capacitance [num $f] \
            rise_state [lindex [dict get $cd rise_capacitance] 1] fall_state [lindex [dict get $cd fall_capacitance] 1]]
    }
    set lsum 0.0
    dict for {st p} $leakage { dict set leakage $st [num $p]; set lsum [expr {$lsum + $p}] }
    dict set res leakage $leakage
    dict set res cell_leakage_power [num [expr {$lsum / [llength $states]}]]
    dict set res faults $faults
    dict set res transients [llength $tags]
    dict set res retried $retried
    if {$presel} {
        # the pre-selection: every case (input, output, side state as an index into
        # res states when compact) with its values at both points, and the kept cases
        if {$compact} {
            dict set pre cases [lmap c [dict get $pre cases] {lreplace $c 2 2 [dict get $slist [lindex $c 2]]}]
        }
        dict set res preselect $pre
        # every transient this corner's run simulated (two per point: rising and falling
        # input; retries included)
        dict set res tran_count $zc::char::tran_runs
    }
    if {$sources ne ""} { dict set res sources $sources }

    write_dict $resfile "zocarry characterization results: $cell at $corner (generated by tcl/char/characterize.tcl)" $res
    # a faulty result is kept for inspection under another name, so make does not take it
    set final [expr {[llength $faults] ? "$resfile.failed" : $resfile}]
    file delete -force $resfile
    file rename -force $resfile.tmp $final
    set secs [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "$cell $corner: [llength $tags] transients, [format %.1f $secs] s -> $final"
    variable cpu_seconds
    if {[info exists cpu_seconds]} {
        puts "$cell $corner: [expr {$presel ? "[dict get $res tran_count] transient runs, " : ""}][workers] workers, ngspice CPU [format %.1f $cpu_seconds] s (batched runs; $zc::char::cached_runs batches read from an earlier run of the same deck)"
    }
    if {[llength $faults]} {
        foreach f $faults { puts "FAULT: $f" }
        exit 1
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {zc::char::main $argv} err]} {
        puts stderr "characterize: $err"
        if {[info exists ::env(ZC_DEBUG)]} { puts stderr $::errorInfo }
        exit 2
    }
    exit 0
}
