# tcl/check/arccheck.tcl -- gate 4.4/4.5: the Liberty agrees with the independent bench.
#   tclsh tcl/check/arccheck.tcl LIBERTY RESULTS ?RESULTS ...?
# RESULTS are arcsim.tcl files (one cell at the Liberty's corner each).  Checked, per cell
# and per simulated arc (bench/check/arcs.tcl: the SUM arc and the carry arc):
#   - its timing groups: one unate group, or (where the sense depends on the side inputs)
#     exactly one conditional group (`when`) per side state that sensitises the arc, none
#     for another state;
#   - timing_sense of each group equals the one the bench sees in the states it covers;
#   - cell_rise, cell_fall, rise_transition, fall_transition interpolated at each bench
#     point lie within 5 % or 2 ps (whichever is larger) of the bench's worst over the
#     states the group covers (a conditional group: its own state), each on its own;
#   - the spread of the worst and best side states of an unconditional arc at the first
#     point is printed (what a min-for-max table would show; the recipe of that damaged
#     copy requires more than 3x the limit);
#     the spread of rise and fall (what a swapped edge would show) is printed per arc;
#   - rise_power, fall_power at the first point within 5 % of the supply energy the
#     bench's edge draws (bench/check/arcs.tcl);
#   - capacitance, rise_capacitance, fall_capacitance of every input within 5 %;
#   - leakage_power of each of the bench's states within 5 %.
# A cell of many arcs and side states (the Manchester section: 9 inputs, 4 outputs, 24
# arcs, 466 states) is read the same way: every arc the bench ran, each output's tables on
# their own load axes (index_2 of the table or its template).
# Exit: 0 all within, 1 a value out of tolerance or a wrong sense/arc, 2 set-up error.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] arcref.tcl]

if {[llength $argv] < 2} { zck::die "usage: arccheck.tcl LIBERTY RESULTS ?RESULTS ...?" }
set libfile [lindex $argv 0]
if {[catch {liberty::read $libfile} lib]} { zck::die "cannot read $libfile: $lib" }
set worst_use [dict create]
set worst_arc [dict create]

# KIND is the first word of WHAT; the largest share per kind (and per arc, when ARC is
# given) is kept for the summary
proc report {what got ref rel abs unit {arc ""}} {
    global worst_use worst_arc
    set use [zck::band_use $got $ref $rel $abs]
    set lim [expr {max($rel * abs($ref), $abs)}]
    set kind [lindex $what 0]
    if {![dict exists $worst_use $kind] || $use > [dict get $worst_use $kind]} { dict set worst_use $kind $use }
    if {$arc ne "" && (![dict exists $worst_arc $arc $kind] || $use > [dict get $worst_arc $arc $kind])} { dict set worst_arc $arc $kind $use }
    set line [format "%-62s lib %10.5f  bench %10.5f %s  diff %+7.2f %%  limit %.5f  used %5.1f %%" \
        $what $got $ref $unit [expr {$ref == 0 ? 0 : 100.0 * ($got - $ref) / abs($ref)}] $lim [expr {100 * $use}]]
    if {$use > 1.0} { zck::fault $line } else { puts "  ok  $line" }
}

# a state dict as a when string
proc when_of {side} { join [lmap {p v} $side { expr {$v ? $p : "!$p"} }] & }

# one timing group of an arc: its sense, its delay/transition tables at every point,
# against the bench's runs of the states it covers (SIDE: a conditional group's state,
# "" every state that sensitises the arc)
proc check_group {res arc tg side} {
    set cell [dict get $res cell]
    lassign $arc ain aout
    set tag [expr {$side eq "" ? "$ain->$aout" : "$ain->$aout when [when_of $side]"}]
    set sense [liberty::attr $tg timing_sense ""]
    set bsense [zck::arc_sense $res $arc $side]
    if {$sense ne $bsense} { zck::fault "$cell $tag: timing_sense $sense in the Liberty, $bsense in the bench" } \
    else { puts "  ok  $tag timing_sense $sense" }
    set pi 0
    foreach pt [dict get $res points] {
        lassign $pt slew load
        foreach t {cell_rise cell_fall rise_transition fall_transition} {
            set tab [liberty::table [liberty::group $tg $t]]
            set got [liberty::lookup_at $tab $slew $load]
            set ref [zck::arc_ref $res $arc $t $pi max $side]
            report [format "%s %s @%g ns %g pF (%s)" $t $tag $slew $load [zck::arc_ref_state $res $arc $t $pi max $side]] \
                $got $ref $zck::tol_rel $zck::tol_abs_ns ns "$cell $ain->$aout"
            if {$pi == [zck::full_point $res] && $t in {cell_rise cell_fall} && $side eq ""} {
                set lo [zck::arc_ref $res $arc $t $pi min]
                set lim [zck::delay_limit $ref]
                puts [format "      worst state %.5f ns, best state %.5f ns (%s): spread %.1fx the limit" \
                    $ref $lo [zck::arc_ref_state $res $arc $t $pi min] [expr {($ref - $lo) / $lim}]]
            }
        }
        lassign [zck::edge_spread $res $arc $pi $side] d lim
        puts [format "      rise and fall differ by %.5f ns: %.1fx the limit" $d [expr {$d / $lim}]]
        incr pi
    }
}

# one arc of one cell: its timing groups (one unate group, or one conditional group per
# sensitising state), then its internal energy at the first point
proc check_arc {res cnode arc} {
    set cell [dict get $res cell]
    lassign $arc ain aout
    puts "$cell [dict get $res corner]: arc $ain -> $aout"
    set tgs [liberty::timings [liberty::pin $cnode $aout] $ain]
    set conds [lmap tg $tgs { liberty::attr $tg when "" }]
    if {![llength $tgs]} {
        zck::fault "$cell: no timing group $ain -> $aout"
    } elseif {"" in $conds} {
        if {[llength $tgs] != 1} {
            zck::fault "$cell: [llength $tgs] timing groups $ain -> $aout, one of them without a condition"
        } else {
            check_group $res $arc [lindex $tgs 0] ""
        }
    } else {
        # conditional groups: exactly one per state that sensitises the arc
        set states [zck::arc_states $res $arc]
        foreach st $states {
            lassign $st side sense
            set hits [lmap tg $tgs { if {![zck::same_state [zck::when_state [liberty::attr $tg when]] $side]} continue; set tg }]
            if {[llength $hits] != 1} {
                zck::fault "$cell $ain -> $aout: [llength $hits] timing groups for the sensitising state [when_of $side]"
                continue
            }
            check_group $res $arc [lindex $hits 0] $side
        }
        foreach tg $tgs {
            set w [zck::when_state [liberty::attr $tg when]]
            if {![llength [lmap st $states { if {![zck::same_state [lindex $st 0] $w]} continue; set st }]]} {
                zck::fault "$cell $ain -> $aout: timing group when [liberty::attr $tg when] is no state that sensitises the arc"
            }
        }
        puts "      [llength $tgs] conditional timing groups, [llength $states] sensitising states"
    }
    # internal energy per related pin, at the first point, worst over the states
    lassign [lindex [dict get $res points] 0] slew load
    set ips [lmap g [liberty::groups [liberty::pin $cnode $aout] internal_power] {
        if {[liberty::attr $g related_pin ""] ne $ain} continue; set g }]
    if {[llength $ips] != 1} { zck::fault "$cell: [llength $ips] internal_power groups $ain -> $aout, expected 1" } else {
        foreach t {rise_power fall_power} {
            set got [liberty::lookup_at [liberty::table [liberty::group [lindex $ips 0] $t]] $slew $load]
            report [format "%s %s->%s @%g ns %g pF" $t $ain $aout $slew $load] $got [zck::arc_ref $res $arc $t 0] \
                0 [zck::power_limit $res $arc $t 0] pJ "$cell $ain->$aout"
        }
    }
}

foreach rf [lrange $argv 1 end] {
    set res [zck::arcsim_load $rf]
    set cell [dict get $res cell]; set corner [dict get $res corner]
    if {![string match *$corner* [liberty::name $lib]]} {
        zck::die "results $rf are for $corner, the Liberty is [liberty::name $lib]"
    }
    if {[catch {liberty::cell $lib $cell} cnode]} { zck::fault "no cell $cell in $libfile"; continue }
    puts "$cell $corner: bench [dict get $res netlist]"
    foreach arc [zck::arc_list $res] { check_arc $res $cnode $arc }
    lassign [zck::model_ports $cell] ins outs
    foreach p $ins {
        set pn [liberty::pin $cnode $p]
        foreach k {capacitance rise_capacitance fall_capacitance} {
            set got [liberty::attr $pn $k ""]
            if {$got eq ""} { zck::fault "$cell/$p has no $k"; continue }
            report "$k $p" $got [zck::cap_ref $res $p $k] $zck::tol_rel 0 pF
        }
    }
    # every leakage state of the bench: a leakage_power group with that state as its when
    set lgroups [liberty::groups $cnode leakage_power]
    foreach lk [zck::leakages $res] {
        set found ""
        foreach g $lgroups {
            if {[zck::same_state [zck::when_state [liberty::attr $g when ""]] [dict get $lk state]]} { set found $g }
        }
        if {$found eq ""} { zck::fault "$cell: no leakage_power for state [when_of [dict get $lk state]]"; continue }
        report "leakage_power [liberty::attr $found when]" [liberty::attr $found value] [dict get $lk power] $zck::tol_rel 0 nW
    }
}
dict for {arc uses} $worst_arc {
    puts "largest share of the limit used, $arc: [join [lmap {k v} $uses { format "%s %.0f%%" $k [expr {100 * $v}] }] {, }]"
}
puts "largest share of the limit used, per kind: [join [lmap {k v} $worst_use { format "%s %.0f%%" $k [expr {100 * $v}] }] {, }]"
zck::finish "arccheck [file tail $libfile]"
