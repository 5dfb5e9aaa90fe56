# tcl/report/bench.tcl -- the ripple-chain bench (issues 2 and 5).
#   tclsh tcl/report/bench.tcl ?-j JOBS? ?-o FIGURES.tcl? ?-work DIR? ?-chains {..}? ?-corners {..}?
# Extracts every chain cell (R+C, tcl/signoff/extract.tcl; kit cells from their .mag,
# ours from build/cells), then runs one ngspice process per chain, corner and data
# state (A=1 B=0 and A=0 B=1 in every bit): spec/targets.tcl's `stages` stages + 1 load
# stage, the carry input a ramp of bench_slew_ns (20-80 %), 50 % delay thresholds.
# The figures are means over the settled stages (settled_from .. stages), which have
# a supply of their own for the energy.  Writes a Tcl dict of every figure to
# build/report/figures.tcl (default; -work DIR moves every file).
# Exit 0 done, 2 tool error, 3 nokit.
source [file join [file dirname [info script]] lib.tcl]
zc::require_kit

set jobs 2
set out ""
set chains [dict keys $zr::chains]
set corners [dict keys $zc::corners]
set section 1
foreach {k v} $argv {
    switch -- $k {
        -j { set jobs $v }
        -o { set out [file normalize $v] }
        -work { set zr::work [file normalize $v] }
        -chains { set chains $v }
        -corners { set corners $v }
        -section { set section $v }
        default { zr::die 2 "usage: bench.tcl ?-j N? ?-o FILE? ?-work DIR? ?-chains L? ?-corners L? ?-section 0|1?" }
    }
}
if {$out eq ""} { set out [zr::workdir figures.tcl] }

# timing of the stimulus (ns): carry rises at t_edge, falls half a period later
namespace eval zr {
    variable t_edge 1.0
    variable half 8.0
}

# polarity of chain node c_J (0: true carry, 1: inverted); c_0 is the true carry
proc zr::node_polarity {chain j} {
    set p 0
    for {set k 1} {$k <= $j} {incr k} {
        set p [expr {$p ^ [dict get $zr::carry_pins [zr::stage_cell $chain $k] invert]}]
    }
    return $p
}

# Direction of node c_J when the true carry makes edge E (r or f).
proc zr::node_dir {chain j e} {
    expr {(($e eq "r") ^ [zr::node_polarity $chain $j]) ? "rise" : "fall"}
}

# Instance line of stage K: carry in c_{K-1}, carry out o_K (a 0 V sense source
# joins o_K to c_K so that the charge into the next stage's pin is measured).
proc zr::stage_line {chain k netlists state} {
    set cell [zr::stage_cell $chain $k]
    set pins [dict get $zr::carry_pins $cell]
    set last [expr {$k > $zr::nstages}]
    # driver stages, settled (measured) stages and the load stage each have a supply
    set sup [expr {$last ? "vddl" : ($k < $zr::settled_from ? "vddr" : "vdd")}]
    set conn {}
    foreach p [zr::subckt_ports [dict get $netlists $cell] $cell] {
        if {$p eq [dict get $pins in]} { lappend conn c[expr {$k - 1}]
        } elseif {$p eq [dict get $pins out]} { lappend conn [expr {$last ? "c$k" : "o$k"}]
        } elseif {[dict exists $zr::states $state $p]} { lappend conn [expr {[dict get $zr::states $state $p] ? "hi" : "lo"}]
        } elseif {$p in {VPWR VPB}} { lappend conn $sup
        } elseif {$p in {VGND VNB}} { lappend conn 0
        } elseif {$p eq "SUM"} { lappend conn sum$k
        } else { error "$cell: unexpected port $p" }
    }
    set l "X$k [join $conn] $cell"
    if {!$last} { append l "\nVs$k o$k c$k 0" }
    return $l
}

# Measurements of one edge E (r, f) of a chain deck whose carry nodes are NODE0 ..
# NODE<nstages+1> (NODE "c": c0, c1 ...), appended to the deck lines and the result names
# in the caller's DVAR and NVAR: each node's 50/20/80 % crossings in the direction DIRCMD
# gives ({*}DIRCMD j E -> rise|fall) after W0, its level just before the window W1 closes
# (settled to the far rail), and the charge each measured stage's output source Vs<k>
# carries over the window.
proc zr::edge_meas {dvar nvar node dircmd e w0 w1 vdd} {
    upvar 1 $dvar d $nvar names
    variable nstages
    for {set j 0} {$j <= $nstages + 1} {incr j} {
        set dir [{*}$dircmd $j $e]
        foreach {nm lvl} [list t50 0.5 t20 0.2 t80 0.8] {
            lappend d [format "meas tran %s_%d_%s when v(%s%d)=%g %s=1 td=%gn" $nm $j $e $node $j [expr {$lvl * $vdd}] $dir $w0]
            lappend names ${nm}_${j}_$e
        }
        lappend d [format "meas tran vend_%d_%s find v(%s%d) at=%gn" $j $e $node $j [expr {$w1 - 0.05}]]
        lappend names vend_${j}_$e
    }
    for {set k 1} {$k <= $nstages} {incr k} {
        lappend d [format "meas tran q_%d_%s integ i(vs%d) from=%gn to=%gn" $k $e $k $w0 $w1]
        lappend names q_${k}_$e
    }
}

proc zr::chain_deck {chain corner netlists state} {
    variable t_edge; variable half; variable nstages; variable ramp_slew
    set c [zr::corner $corner]
    set vdd [dict get $c vdd]
    set full [expr {$ramp_slew / 0.6}]
    set t1 $t_edge; set t2 [expr {$t_edge + $half}]
    set stop [expr {$t_edge + 2 * $half}]
    set d {}
    lappend d "* ripple chain $chain at $corner: $nstages stages + load stage, [dict get $zr::states $state] in every bit"
    lappend d [zr::model_lines $corner]
    set nets [lmap cell [zr::chain_cells $chain] {dict get $netlists $cell}]
    lappend d [zr::stamp [list {*}$nets [zc::kit libs.tech combined sky130.lib.spice]]]
    foreach n $nets { lappend d ".include \"$n\"" }
    lappend d ".temp [dict get $c temp]"
    lappend d "* supply of the settled stages, of the driver stages, of the load stage, data levels"
    lappend d "Vdd vdd 0 $vdd" "Vddr vddr 0 $vdd" "Vddl vddl 0 $vdd" "Vhi hi 0 $vdd" "Vlo lo 0 0"
    lappend d [format "Vin c0 0 PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" \
                   $t1 [expr {$t1 + $full}] $vdd $t2 $vdd [expr {$t2 + $full}]]
    for {set k 1} {$k <= $nstages + 1} {incr k} { lappend d [zr::stage_line $chain $k $netlists $state] }
    # KLU: 3x faster than the default solver on these R+C netlists; 5 ps max step
    # keeps delays within 0.1 ps of a 2 ps step
    lappend d ".option klu" ".control" "tran 1p ${stop}n 0 5p"
    set names {}
    foreach e {r f} {
        set w0 [expr {($e eq "r" ? $t1 : $t2) - 0.2}]
        set w1 [expr {$w0 + $half}]
        zr::edge_meas d names c [list zr::node_dir $chain] $e $w0 $w1 $vdd
        lappend d [format "meas tran qdd_%s integ i(vdd) from=%gn to=%gn" $e $w0 $w1]
        lappend d [format "meas tran idd_%s avg i(vdd) from=%gn to=%gn" $e [expr {$w1 - 1.0}] $w1]
        lappend names qdd_$e idd_$e
    }
    foreach n $names { lappend d "echo \"R $n \$&$n\"" }
    lappend d "echo DECK DONE" "quit" ".endc" ".end"
    join $d \n
}

# Figures of one chain, corner and data state from its measurements.
proc zr::state_figures {chain corner res} {
    variable nstages; variable half
    set vdd [dict get [zr::corner $corner] vdd]
    set fig [dict create stages {}]
    foreach e {r f} {
        # full swing at the end of each window on every node
        for {set j 0} {$j <= $nstages + 1} {incr j} {
            set want [expr {[zr::node_dir $chain $j $e] eq "rise" ? $vdd : 0.0}]
            set v [dict get $res vend_${j}_$e]
            if {abs($v - $want) > 0.05 * $vdd} { error "$chain $corner: node c$j ends at $v V, not $want V (carry did not propagate)" }
        }
        for {set k 1} {$k <= $nstages} {incr k} {
            set i [expr {$k - 1}]
            set delay [expr {[dict get $res t50_${k}_$e] - [dict get $res t50_${i}_$e]}]
            set sin [expr {abs([dict get $res t80_${i}_$e] - [dict get $res t20_${i}_$e])}]
            set sout [expr {abs([dict get $res t80_${k}_$e] - [dict get $res t20_${k}_$e])}]
            set cload [expr {abs([dict get $res q_${k}_$e]) / $vdd}]
            dict lappend fig stages [dict create stage $k edge $e cell [zr::stage_cell $chain $k] \
                out_edge [zr::node_dir $chain $k $e] delay $delay slew_in $sin slew_out $sout load $cload]
        }
        # supply energy of the settled stages over the window, less the static
        # (leakage) part, per bit
        set q [expr {[dict get $res qdd_$e] - [dict get $res idd_$e] * $half * 1e-9}]
        dict set fig energy_$e [expr {-$q * $vdd / [llength [zr::settled]]}]
        dict set fig leak_power_$e [expr {-[dict get $res idd_$e] * $vdd}]
    }
    return $fig
}

# Figures of one chain and corner from its data states: per stage and carry edge the
# worse state; chain means over the settled stages in the worse state of each; energies
# the mean over the states; per cell and data state its own output's rise and fall,
# means over the settled stages it holds.
proc zr::chain_figures {chain corner perstate} {
    set fig [dict create states $perstate]
    set worst {}
    dict for {st f} $perstate {
        foreach s [dict get $f stages] {
            set key [list [dict get $s stage] [dict get $s edge]]
            if {![dict exists $worst $key] || [dict get $s delay] > [dict get $worst $key delay]} {
                dict set worst $key [dict merge $s [list state $st]]
            }
        }
    }
    dict set fig worst [dict values $worst]
    set settled [zr::settled]
    foreach e {r f} {
        set sum 0.0
        foreach k $settled { set sum [expr {$sum + [dict get $worst [list $k $e] delay]}] }
        dict set fig delay_$e [expr {$sum / [llength $settled]}]
        set en {}
        dict for {st f} $perstate { lappend en [dict get $f energy_$e] }
        dict set fig energy_$e [expr {[tcl::mathop::+ {*}$en] / [llength $en]}]
    }
    dict set fig delay_mean [expr {([dict get $fig delay_r] + [dict get $fig delay_f]) / 2}]
    dict set fig energy_mean [expr {([dict get $fig energy_r] + [dict get $fig energy_f]) / 2}]
    # per cell and state, by the edge of its own output pin
    dict for {st f} $perstate {
        set percell {}
        foreach s [dict get $f stages] {
            if {[dict get $s stage] ni $settled} continue
            dict lappend percell [dict get $s cell] [list [dict get $s out_edge] [dict get $s delay]]
        }
        dict for {cell l} $percell {
            foreach dir {rise fall} {
                set v {}
                foreach x $l { if {[lindex $x 0] eq $dir} { lappend v [lindex $x 1] } }
                dict set fig cells $cell $st $dir [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]
            }
        }
    }
    return $fig
}

# ---- the Manchester section (issue 7) ----------------------------------------------
# Section chain: sections 1 .. nstages and a load section; CI_N of section 1 is the
# ramp, CO of section k drives CI_N of section k+1 through a 0 V sense source (the
# charge into the next section is its load).  Each settled section has a supply of
# its own (its energy); the driver sections share one, the load section another.
# Node s_J is CO of section J (s_0 the ramp): with every P = 1 every section inverts
# the pin's edge, so s_J rises with the ramp when J is even.
proc zr::sec_dir {j e} {
    expr {(($e eq "r") ^ ($j % 2)) ? "rise" : "fall"}
}

# Instance of section NAME: CI_N on IN, CO on OUT, P/G at LEVELS (pin -> 0/1 or a
# node name), supply SUP; its taps each get tap_fF to ground.
proc zr::sec_inst {name netlist in out levels sup} {
    set cell [zr::section_cell]
    set conn {}
    foreach p [zr::subckt_ports $netlist $cell] {
        if {$p eq [dict get $zr::section in]} { lappend conn $in
        } elseif {$p eq [dict get $zr::section out]} { lappend conn $out
        } elseif {$p in [dict get $zr::section taps]} { lappend conn ${name}_$p
        } elseif {[dict exists $levels $p]} {
            set v [dict get $levels $p]
            lappend conn [expr {$v eq "1" ? "hi" : ($v eq "0" ? "lo" : $v)}]
        } elseif {$p in {VPWR VPB}} { lappend conn $sup
        } elseif {$p in {VGND VNB}} { lappend conn 0
        } else { error "$cell: unexpected port $p" }
    }
    set l [list "X$name [join $conn] $cell"]
    foreach t [dict get $zr::section taps] { lappend l "C${name}_$t ${name}_$t 0 [dict get $zr::section tap_fF]f" }
    join $l \n
}

proc zr::sec_head {what corner netlist} {
    set c [zr::corner $corner]
    set vdd [dict get $c vdd]
    set d [list "* Manchester section $what at $corner" [zr::model_lines $corner]]
    lappend d [zr::stamp [list $netlist [zc::kit libs.tech combined sky130.lib.spice]]]
    lappend d ".include \"$netlist\"" ".temp [dict get $c temp]" "Vhi hi 0 $vdd" "Vlo lo 0 0"
    return $d
}

proc zr::section_chain_deck {corner netlist} {
    variable t_edge; variable nstages; variable ramp_slew
    set half [zr::section_half $corner]
    set vdd [dict get [zr::corner $corner] vdd]
    set full [expr {$ramp_slew / 0.6}]
    set t1 $t_edge; set t2 [expr {$t_edge + $half}]
    set stop [expr {$t_edge + 2 * $half}]
    set d [zr::sec_head "chain: $nstages sections + load section, every P = 1" $corner $netlist]
    set settled [zr::settled]
    foreach k $settled { lappend d "Vdd$k vdd$k 0 $vdd" }
    lappend d "Vddr vddr 0 $vdd" "Vddl vddl 0 $vdd"
    lappend d [format "Vin s0 0 PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" \
                   $t1 [expr {$t1 + $full}] $vdd $t2 $vdd [expr {$t2 + $full}]]
    set levels [dict get $zr::section chain]
    for {set k 1} {$k <= $nstages + 1} {incr k} {
        set last [expr {$k > $nstages}]
        set sup [expr {$last ? "vddl" : ($k in $settled ? "vdd$k" : "vddr")}]
        lappend d [zr::sec_inst $k $netlist s[expr {$k - 1}] [expr {$last ? "s$k" : "o$k"}] $levels $sup]
        if {!$last} { lappend d "Vs$k o$k s$k 0" }
    }
    lappend d ".option klu" ".control" "tran 1p ${stop}n 0 [dict get $zr::section step_ps]p"
    set names {}
    # static current of each settled section: its DC supply current before the first
    # edge (the window's last nanosecond still holds the tail of a CO's charge)
    foreach k $settled {
        lappend d [format "meas tran idd_%d avg i(vdd%d) from=%gn to=%gn" $k $k [expr {$t1 - 0.7}] [expr {$t1 - 0.2}]]
        lappend names idd_$k
    }
    foreach e {r f} {
        set w0 [expr {($e eq "r" ? $t1 : $t2) - 0.2}]
        set w1 [expr {$w0 + $half}]
        zr::edge_meas d names s zr::sec_dir $e $w0 $w1 $vdd
        foreach k $settled {
            lappend d [format "meas tran qdd_%d_%s integ i(vdd%d) from=%gn to=%gn" $k $e $k $w0 $w1]
            lappend names qdd_${k}_$e
        }
    }
    foreach n $names { lappend d "echo \"R $n \$&$n\"" }
    lappend d "echo DECK DONE" "quit" ".endc" ".end"
    join $d \n
}

# G0 -> CO: a driving section (CI_N at the level that gives ci_n on its CO, every
# P = 1) holds the measured section's CI_N; the measured section (P0 = 0, P1..P3 = 1)
# takes the ramp on G0 and drives a section loaded by a section.  G0 rising makes CO
# rise.
proc zr::section_g0_deck {corner netlist} {
    variable t_edge; variable ramp_slew
    set half [zr::section_half $corner]
    set vdd [dict get [zr::corner $corner] vdd]
    set full [expr {$ramp_slew / 0.6}]
    set t1 $t_edge; set t2 [expr {$t_edge + $half}]
    set stop [expr {$t_edge + 2 * $half}]
    set g [dict get $zr::section g0]
    set d [zr::sec_head "G0 -> CO: [dict get $g levels], CI_N = [dict get $g ci_n]" $corner $netlist]
    lappend d "Vddm vddm 0 $vdd" "Vdda vdda 0 $vdd"
    lappend d [format "Vg gin 0 PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" \
                   $t1 [expr {$t1 + $full}] $vdd $t2 $vdd [expr {$t2 + $full}]]
    set chain [dict get $zr::section chain]
    # the driving section inverts: its CI_N is the opposite of the level it gives
    lappend d [zr::sec_inst drv $netlist [expr {[dict get $g ci_n] ? "lo" : "hi"}] cin $chain vdda]
    lappend d [zr::sec_inst dut $netlist cin co [dict merge [dict get $g levels] [list [dict get $g pin] gin]] vddm]
    lappend d [zr::sec_inst ld1 $netlist co co1 $chain vdda]
    lappend d [zr::sec_inst ld2 $netlist co1 co2 $chain vdda]
    lappend d ".option klu" ".control" "tran 1p ${stop}n 0 [dict get $zr::section step_ps]p"
    set names {}
    foreach e {r f} {
        set w0 [expr {($e eq "r" ? $t1 : $t2) - 0.2}]
        set w1 [expr {$w0 + $half}]
        set dir [expr {$e eq "r" ? "rise" : "fall"}]
        foreach {node tag} {gin g co o} {
            foreach {nm lvl} [list t50 0.5 t20 0.2 t80 0.8] {
                lappend d [format "meas tran %s_%s_%s when v(%s)=%g %s=1 td=%gn" $nm $tag $e $node [expr {$lvl * $vdd}] $dir $w0]
                lappend names ${nm}_${tag}_$e
            }
            lappend d [format "meas tran vend_%s_%s find v(%s) at=%gn" $tag $e $node [expr {$w1 - 0.05}]]
            lappend names vend_${tag}_$e
        }
    }
    foreach n $names { lappend d "echo \"R $n \$&$n\"" }
    lappend d "echo DECK DONE" "quit" ".endc" ".end"
    join $d \n
}

proc zr::sec_check_end {what corner res key want} {
    set vdd [dict get [zr::corner $corner] vdd]
    set v [dict get $res $key]
    if {abs($v - $want) > 0.05 * $vdd} { error "section $what $corner: $key ends at $v V, not $want V (carry did not propagate)" }
}

# Figures of the section chain at CORNER: per stage and CO edge delay, slews, load;
# per settled stage and CO edge its supply energy; means over the settled stages by
# the edge of CO.
proc zr::section_chain_figures {corner res} {
    variable nstages
    set half [zr::section_half $corner]
    set vdd [dict get [zr::corner $corner] vdd]
    set settled [zr::settled]
    set stages {}
    set by {rise {} fall {}}
    set en {rise {} fall {}}
    foreach e {r f} {
        for {set j 0} {$j <= $nstages + 1} {incr j} {
            zr::sec_check_end chain $corner $res vend_${j}_$e [expr {[zr::sec_dir $j $e] eq "rise" ? $vdd : 0.0}]
        }
        for {set k 1} {$k <= $nstages} {incr k} {
            set i [expr {$k - 1}]
            set out [zr::sec_dir $k $e]
            set delay [expr {[dict get $res t50_${k}_$e] - [dict get $res t50_${i}_$e]}]
            set s [dict create stage $k window $e in_edge [zr::sec_dir $i $e] out_edge $out delay $delay \
                slew_in [expr {abs([dict get $res t80_${i}_$e] - [dict get $res t20_${i}_$e])}] \
                slew_out [expr {abs([dict get $res t80_${k}_$e] - [dict get $res t20_${k}_$e])}] \
                load [expr {abs([dict get $res q_${k}_$e]) / $vdd}]]
            if {$k in $settled} {
                # supply energy less the static part, over the window
                set q [expr {[dict get $res qdd_${k}_$e] - [dict get $res idd_$k] * $half * 1e-9}]
                dict set s energy [expr {-$q * $vdd}]
                dict lappend by $out $delay
                dict lappend en $out [dict get $s energy]
            }
            lappend stages $s
        }
    }
    set fig [dict create stages $stages]
    foreach dir {rise fall} {
        set n [llength [dict get $by $dir]]
        if {$n != [llength $settled]} { error "section chain $corner: $n settled CO ${dir}s, not [llength $settled]" }
        dict set fig delay_$dir [expr {[tcl::mathop::+ {*}[dict get $by $dir]] / $n}]
        dict set fig energy_$dir [expr {[tcl::mathop::+ {*}[dict get $en $dir]] / $n}]
    }
    dict set fig delay_mean [expr {([dict get $fig delay_rise] + [dict get $fig delay_fall]) / 2}]
    dict set fig energy_mean [expr {([dict get $fig energy_rise] + [dict get $fig energy_fall]) / 2}]
    return $fig
}

proc zr::section_g0_figures {corner res} {
    set vdd [dict get [zr::corner $corner] vdd]
    set fig {}
    foreach e {r f} dir {rise fall} {
        set want [expr {$dir eq "rise" ? $vdd : 0.0}]
        zr::sec_check_end G0 $corner $res vend_g_$e $want
        zr::sec_check_end G0 $corner $res vend_o_$e $want
        dict set fig delay_$dir [expr {[dict get $res t50_o_$e] - [dict get $res t50_g_$e]}]
        dict set fig slew_$dir [expr {abs([dict get $res t80_o_$e] - [dict get $res t20_o_$e])}]
    }
    dict set fig delay_mean [expr {([dict get $fig delay_rise] + [dict get $fig delay_fall]) / 2}]
    return $fig
}

# ---- main --------------------------------------------------------------------
set t0 [clock milliseconds]
set cells {}
foreach ch $chains { foreach c [zr::chain_cells $ch] { if {$c ni $cells} { lappend cells $c } } }
if {$section} { lappend cells [zr::section_cell] }
set netlists {}
set celldata {}
if {[catch {
    foreach cell $cells {
        set net [zr::extract $cell [zr::workdir ext]]
        dict set netlists $cell $net
        lassign [zr::mag_size [zr::layout $cell]] w h how
        dict set celldata $cell [dict create width $w height $h area [expr {$w * $h}] \
            bbox $how fets [zr::count_fets $net $cell] netlist $net]
        puts [format "extracted %-28s %5.2f x %4.2f um, %d transistors" $cell $w $h [dict get $celldata $cell fets]]
    }
} err]} { zr::die 2 "bench: $err" }
if {$section && [catch {
    set secnet [zr::sparse_netlist [dict get $netlists [zr::section_cell]] [zr::workdir ext [zr::section_cell] sparse]]
} err]} { zr::die 2 "bench: $err" }
set t_ext [expr {([clock milliseconds] - $t0) / 1000.0}]

# a chain whose deck (netlists stamped in it) is unchanged and ran is not run again
set decks {}
set torun {}
foreach ch $chains {
    foreach co $corners {
        foreach st [dict keys $zr::states] {
            set dir [zr::workdir chain $ch $co $st]
            set text [zr::chain_deck $ch $co $netlists $st]
            set deck [file join $dir chain.spice]
            dict set decks $deck [list $ch $co $st]
            if {[zr::deck_done $dir chain $text]} { puts "unchanged: $ch $co $st"; continue }
            file delete -force $dir
            zr::write_deck $dir chain $text
            lappend torun $deck
        }
    }
}
# the section's chain and G0 benches, per corner
if {$section} {
    foreach co $corners {
        foreach {kind proc} {chain zr::section_chain_deck g0 zr::section_g0_deck} {
            set dir [zr::workdir section $co $kind]
            set text [$proc $co $secnet]
            set deck [file join $dir $kind.spice]
            dict set decks $deck [list section $co $kind]
            if {[zr::deck_done $dir $kind $text]} { puts "unchanged: section $co $kind"; continue }
            file delete -force $dir
            zr::write_deck $dir $kind $text
            lappend torun $deck
        }
    }
}
set codes [zr::run_decks $torun $jobs]
foreach deck [dict keys $decks] { if {$deck ni $torun} { dict set codes $deck 0 } }
set figures [dict create]
set perstate {}
set bad 0
dict for {deck what} $decks {
    lassign $what ch co st
    if {[dict get $codes $deck] != 0} { puts stderr "ngspice failed on $deck (see its .log)"; incr bad; continue }
    if {$ch eq "section"} {
        if {[catch {dict set figures section $co $st [zr::section_${st}_figures $co [zr::read_results $deck]]} err]} {
            puts stderr "bench: $err"; incr bad
        }
        continue
    }
    if {[catch {dict set perstate $ch $co $st [zr::state_figures $ch $co [zr::read_results $deck]]} err]} {
        puts stderr "bench: $err"; incr bad
    }
}
if {!$bad} {
    dict for {ch bycorner} $perstate {
        dict for {co states} $bycorner {
            set f [zr::chain_figures $ch $co $states]
            dict set figures chains $ch $co $f
            puts [format "%-14s %-13s rise %6.1f ps  fall %6.1f ps  energy %5.1f fJ/bit" $ch $co \
                      [expr {[dict get $f delay_r] * 1e12}] [expr {[dict get $f delay_f] * 1e12}] \
                      [expr {[dict get $f energy_mean] * 1e15}]]
        }
    }
}
if {!$bad && $section} {
    foreach co $corners {
        set c [dict get $figures section $co chain]; set g [dict get $figures section $co g0]
        puts [format "section %-13s CI_N->CO rise %6.1f ps  fall %6.1f ps  energy %5.1f / %5.1f fJ; G0->CO %6.1f / %6.1f ps" $co \
                  [expr {[dict get $c delay_rise] * 1e12}] [expr {[dict get $c delay_fall] * 1e12}] \
                  [expr {[dict get $c energy_rise] * 1e15}] [expr {[dict get $c energy_fall] * 1e15}] \
                  [expr {[dict get $g delay_rise] * 1e12}] [expr {[dict get $g delay_fall] * 1e12}]]
    }
}
if {$bad} { zr::die 2 "bench: $bad run(s) failed" }
dict set figures cells $celldata
dict set figures bench [dict create t_edge $zr::t_edge half $zr::half slew $zr::ramp_slew stages $zr::nstages settled [zr::settled] \
    section_half [dict create {*}[concat {*}[lmap co $corners {list $co [zr::section_half $co]}]]]]
dict set figures run [dict create extract_s $t_ext total_s [expr {([clock milliseconds] - $t0) / 1000.0}] jobs $jobs]
file mkdir [file dirname $out]
set f [open $out w]; puts $f $figures; close $f
puts [format "figures -> %s (%.1f s, extraction %.1f s)" $out [dict get $figures run total_s] $t_ext]
