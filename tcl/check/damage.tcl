# tcl/check/damage.tcl -- makes the damaged copies the checks must catch.
#   tclsh tcl/check/damage.tcl RECIPE IN OUT ?NAME VALUE ...?
# RECIPE is a small Tcl file (tests/cases/...) evaluated in namespace damage with the
# variables in, out (paths) and any NAME VALUE pairs set; it calls the procedures below.
# Every procedure prints what it changed, and fails (exit 2) if it found nothing to change,
# so a damaged copy is never silently identical to its source.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] arcref.tcl]

namespace eval damage {}

proc damage::say {msg} { puts "damage: $msg" }

# ---- netlists ---------------------------------------------------------------

# Two pins swapped: nets P1 and P2 trade names inside the subckt body (R-network nodes
# P1.xx too) while the .subckt line stays, so the pin called P1 now reaches what P2 drove.
proc damage::swap_ports {in out cell p1 p2} {
    set lines [zck::spice_lines [zck::read_file $in]]
    set inside 0; set n 0
    set res [lmap l $lines {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set inside [expr {[lindex $w 1] eq $cell}]; set l }
        if {$k eq ".ends"} { set inside 0 }
        if {$inside && $k ni {.subckt .ends} && ![string match {\**} $k]} {
            set w [lmap t $w {
                foreach {a b} [list $p1 $p2 $p2 $p1] {
                    if {$t eq $a || [string match "$a.*" $t]} { set t $b[string range $t [string length $a] end]; incr n; break }
                }
                set t
            }]
            set l [join $w]
        }
        set l
    }]
    if {!$n} { zck::die "nets $p1 $p2 not found in the body of $cell" }
    zck::write_file $out [join $res \n]
    say "swapped pins $p1 and $p2 of $cell ($n terminals renamed)"
}

# transistor lines: {index name terminals(d g s b)}
proc damage::transistors {lines} {
    set out {}
    set i -1
    foreach l $lines {
        incr i
        set w [regexp -all -inline {\S+} $l]
        if {[string match -nocase {*__[np]fet*} [lindex $w 5]] && [string match -nocase {[xm]*} [lindex $w 0]]} {
            lappend out [list $i [lindex $w 0] [lrange $w 1 4] [lindex $w 5]]
        }
    }
    return $out
}

# Cut one inner node: the first net (in file order) that joins exactly two transistors of
# the same type in series (drain/source only, never a gate, not a port) loses its
# connection to the second of them, whose terminal moves onto a new floating node.  In an
# R+C netlist a net is its R-network nodes NET.tN / NET.nN together.
proc damage::net_base {node} {
    if {[regexp {^(.*)\.[tn][0-9]+$} $node -> base]} { return $base }
    return $node
}
proc damage::cut_series_node {in out cell} {
    set lines [zck::spice_lines [zck::read_file $in]]
    set ports [zck::subckt_ports $in $cell]
    set uses [dict create]      ;# net -> list of {line-index terminal-position type}
    set gates [dict create]     ;# nets that drive a gate: excluded
    set order {}
    foreach t [transistors $lines] {
        lassign $t idx name terms model
        set type [expr {[string match -nocase *nfet* $model] ? "n" : "p"}]
        foreach pos {0 2} {
            set net [net_base [lindex $terms $pos]]
            if {$net ni $order} { lappend order $net }
            dict lappend uses $net [list $idx [expr {$pos + 1}] $type]
        }
        dict set gates [net_base [lindex $terms 1]] 1
    }
    foreach net $order {
        set u [dict get $uses $net]
        if {$net in $ports || [dict exists $gates $net] || [llength $u] != 2} continue
        if {[lindex $u 0 2] ne [lindex $u 1 2] || [lindex $u 0 0] == [lindex $u 1 0]} continue
        lassign [lindex $u 1] idx pos
        set w [regexp -all -inline {\S+} [lindex $lines $idx]]
        set old [lindex $w $pos]
        lset w $pos zc_cut_node
        lset lines $idx [join $w]
        zck::write_file $out [join $lines \n]
        say "cut series node $net of $cell: device [lindex $w 0] terminal $old now on floating zc_cut_node"
        return
    }
    zck::die "no series node found to cut in $in"
}

# ---- Liberty ----------------------------------------------------------------

# the timing group of CELL/PIN from RELATED (and SENSE when given); where the recipe
# sets `when`, the conditional group of that state
proc damage::timing {lib cell pin related {sense ""}} {
    timing_of_pin [liberty::pin [liberty::cell $lib $cell] $pin] $related $sense
}
proc damage::timing_of_pin {pinnode related {sense ""}} {
    variable when
    set ts [liberty::timings $pinnode $related $sense]
    if {[info exists when]} { set ts [lmap t $ts { if {[liberty::attr $t when ""] ne $when} continue; set t }] }
    if {[llength $ts] != 1} {
        zck::die "[llength $ts] timing groups [liberty::path $pinnode] from $related $sense[expr {[info exists when] ? " when $when" : ""}]"
    }
    return [lindex $ts 0]
}

# a conditional timing group loses its condition (when and sdf_cond)
proc damage::lib_drop_condition {in out cell pin related} {
    set lib [liberty::read $in]
    set tg [timing $lib $cell $pin $related]
    set w [liberty::attr $tg when]
    liberty::unset_attr $tg when
    liberty::unset_attr $tg sdf_cond
    liberty::write $lib $out
    say "$cell/$pin from $related: the condition of the group when $w dropped"
}

# the delay and transition tables of the conditional group of state WHEN and of state
# OTHER (the same arc) swapped; each keeps its sense and condition
proc damage::lib_swap_condition_tables {in out cell pin related other} {
    variable when
    set lib [liberty::read $in]
    set a [timing $lib $cell $pin $related]
    set keep $when; set when $other
    set b [timing $lib $cell $pin $related]
    set when $keep
    foreach t {cell_rise cell_fall rise_transition fall_transition} {
        swap_values [liberty::group $a $t] [liberty::group $b $t]
    }
    liberty::write $lib $out
    say "$cell/$pin from $related: the tables of when $when and when $other swapped"
}

# the values of two table groups exchanged
proc damage::swap_values {ga gb} {
    set va [dict get [liberty::table $ga] values]
    liberty::set_values $ga [dict get [liberty::table $gb] values]
    liberty::set_values $gb $va
}

# scale a whole table (or one entry ROW COL) by FACTOR, or add DELTA (ns) with -add
proc damage::table_edit {tab op amount {row ""} {col ""}} {
    set t [liberty::table $tab]
    set rows [dict get $t values]
    set r -1
    set rows [lmap vr $rows {
        incr r; set c -1
        lmap v $vr {
            incr c
            if {$row ne "" && ($r != $row || $c != $col)} { set v } \
            elseif {$op eq "scale"} { expr {$v * $amount} } else { expr {$v + $amount} }
        }
    }]
    liberty::set_values $tab $rows
}

proc damage::lib_edit_table {in out cell pin related table op amount {row ""} {col ""}} {
    set lib [liberty::read $in]
    set tab [liberty::group [timing $lib $cell $pin $related] $table]
    set before [lindex [dict get [liberty::table $tab] values] [expr {$row eq "" ? 0 : $row}] [expr {$col eq "" ? 0 : $col}]]
    table_edit $tab $op $amount $row $col
    set after [lindex [dict get [liberty::table $tab] values] [expr {$row eq "" ? 0 : $row}] [expr {$col eq "" ? 0 : $col}]]
    liberty::write $lib $out
    set where [expr {$row eq "" ? "whole table" : "entry \[$row,$col\]"}]
    say "$cell/$pin from $related $table, $where: $op $amount ($before -> $after)"
}

# swap two tables (e.g. cell_rise and cell_fall) of one arc
proc damage::lib_swap_tables {in out cell pin related t1 t2} {
    set lib [liberty::read $in]
    set tg [timing $lib $cell $pin $related]
    swap_values [liberty::group $tg $t1] [liberty::group $tg $t2]
    liberty::write $lib $out
    say "$cell/$pin from $related: $t1 and $t2 swapped"
}

proc damage::lib_set_attr {in out path_cell pin related attr value} {
    set lib [liberty::read $in]
    set node [liberty::cell $lib $path_cell]
    if {$pin ne ""} { set node [liberty::pin $node $pin] }
    if {$related ne ""} { set node [damage::timing_of_pin $node $related] }
    set before [liberty::attr $node $attr ""]
    liberty::set_attr $node $attr $value [expr {![string is double -strict $value]}]
    liberty::write $lib $out
    say "[liberty::path $node] $attr: '$before' -> '$value'"
}


# flip a timing_sense: positive <-> negative; non_unate becomes positive_unate
proc damage::lib_flip_sense {in out cell pin related} {
    set lib [liberty::read $in]
    set tg [timing $lib $cell $pin $related]
    set s [liberty::attr $tg timing_sense]
    set flipped [dict get {positive_unate negative_unate negative_unate positive_unate non_unate positive_unate} $s]
    liberty::set_attr $tg timing_sense $flipped 1
    liberty::write $lib $out
    say "$cell/$pin from $related: timing_sense $s -> $flipped"
}

# set the table so that its value interpolated at SLEW, LOAD becomes TARGET (ns): the
# four entries around the point are scaled by TARGET / value, so the rest of the table
# (and other check points in other grid cells) keep their values
proc damage::lib_table_to {in out cell pin related table slew load target} {
    set lib [liberty::read $in]
    if {[string match *_power $table]} {
        # energy tables live in the pin's internal_power group of that related pin
        set ips [lmap g [liberty::groups [liberty::pin [liberty::cell $lib $cell] $pin] internal_power] {
            if {[liberty::attr $g related_pin ""] ne $related} continue; set g }]
        if {[llength $ips] != 1} { zck::die "[llength $ips] internal_power groups $cell/$pin from $related" }
        set tab [liberty::group [lindex $ips 0] $table]
    } else {
        set tab [liberty::group [timing $lib $cell $pin $related] $table]
    }
    set t [liberty::table $tab]
    set now [liberty::lookup_at $t $slew $load]
    if {[string match *capacitance* [dict get $t variable_1]]} { set x $load; set y $slew } else { set x $slew; set y $load }
    set i [liberty::segment [dict get $t index_1] $x]
    set j [liberty::segment [dict get $t index_2] $y]
    set f [expr {$target / $now}]
    foreach di {0 1} {
        foreach dj {0 1} { table_edit $tab scale $f [expr {$i + $di}] [expr {$j + $dj}]; set t [liberty::table $tab] }
    }
    set after [liberty::lookup_at [liberty::table $tab] $slew $load]
    liberty::write $lib $out
    say [format "%s/%s from %s %s at slew %g load %g: %.6f -> %.6f ns (entries \[%d..%d,%d..%d\] x %.5f)"  $cell $pin $related $table $slew $load $now $after $i [expr {$i + 1}] $j [expr {$j + 1}] $f]
}

# Boundary cases of gate 4.2: change one table entry of the real file.
#   KIND rel: the largest entry of all cell_rise and cell_fall tables (1 % of it is well above 0.5 ps),
#             multiplied by AMOUNT;
#   KIND abs: the smallest entry of all rise_transition and fall_transition tables (1 % of it is below
#             0.4 ps, so the 0.5 ps limit governs), AMOUNT ns added.
proc damage::lib_bump {in out kind amount} {
    set lib [liberty::read $in]
    set tables [dict get {rel {cell_rise cell_fall} abs {rise_transition fall_transition}} $kind]
    set table [lindex $tables 0]
    # the largest (rel) or smallest (abs) entry over every such table of the file
    set best ""
    foreach cn [liberty::groups $lib cell] {
        foreach p [liberty::groups $cn pin] {
            foreach tg [liberty::groups $p timing] {
                foreach g [concat {*}[lmap t $tables { liberty::groups $tg $t }]] {
                    set r 0
                    foreach row [dict get [liberty::table $g] values] {
                        set c 0
                        foreach v $row {
                            if {$best eq "" || ($kind eq "rel" ? $v > [lindex $best 0] : $v < [lindex $best 0])} { set best [list $v $r $c $g] }
                            incr c
                        }
                        incr r
                    }
                }
            }
        }
    }
    if {$best eq ""} { zck::die "no $tables table in $in" }
    lassign $best v r c tab
    set table [liberty::type $tab]
    if {$kind eq "rel" && 0.01 * $v < 0.0006} { zck::die "largest $table entry $v ns: 1 % of it does not exceed 0.5 ps" }
    if {$kind eq "abs" && 0.01 * $v > 0.0004} { zck::die "smallest $table entry $v ns: 1 % of it is not below 0.4 ps" }
    table_edit $tab [expr {$kind eq "rel" ? "scale" : "add"}] $amount $r $c
    liberty::write $lib $out
    set nv [lindex [dict get [liberty::table $tab] values] $r $c]
    say [format "%s %s\[%d,%d\]: %.7g -> %.7g ns (%+.3f %%, %+.3f ps)" [liberty::path $tab] values $r $c $v $nv  [expr {100 * ($nv - $v) / $v}] [expr {1000 * ($nv - $v)}]]
}

# ---- text files (LEF, Verilog) ----------------------------------------------

# replace the Nth (from 1) match of regexp RE by the result of Tcl command CMD applied
# to the match (the match is appended as the last argument)
proc damage::text_edit {in out re cmd {nth 1}} {
    set text [zck::read_file $in]
    set ms [regexp -all -indices -inline -- $re $text]
    if {[llength $ms] < $nth} { zck::die "pattern '$re' found [llength $ms] time(s) in $in, need $nth" }
    lassign [lindex $ms [expr {$nth - 1}]] a b
    set old [string range $text $a $b]
    set new [{*}$cmd $old]
    if {$new eq $old} { zck::die "edit changed nothing" }
    zck::write_file $out [string replace $text $a $b $new]
    say "replaced '$old' by '$new'"
}

# move the first RECT of PIN in MACRO of a LEF by DX DY (um)
proc damage::lef_move_pin {in out macro pin dx dy} {
    set text [zck::read_file $in]
    set ms [string first "MACRO $macro\n" $text]
    if {$ms < 0} { zck::die "no MACRO $macro in $in" }
    set ps [string first "PIN $pin\n" $text $ms]
    if {$ps < 0} { zck::die "no PIN $pin in MACRO $macro" }
    if {![regexp -start $ps -indices {RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $text all x1 y1 x2 y2]} {
        zck::die "no RECT in PIN $pin"
    }
    set old [string range $text {*}$all]
    lassign [lmap r [list $x1 $y1 $x2 $y2] { string range $text {*}$r }] a b c d
    set new [format "RECT %.3f %.3f %.3f %.3f" [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    zck::write_file $out [string replace $text {*}$all $new]
    say "$macro/$pin: '$old' -> '$new'"
}

# ---- driver -----------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] % 2 == 0} { zck::die "usage: damage.tcl RECIPE IN OUT ?NAME VALUE ...?" }
    lassign $argv recipe in out
    namespace eval damage [list variable in [file normalize $in] out [file normalize $out]]
    foreach {k v} [lrange $argv 3 end] { namespace eval damage [list variable $k $v] }
    if {![file readable $in]} { zck::die "no input $in" }
    namespace eval damage [list source $recipe]
    if {![file exists $out]} { zck::die "recipe $recipe wrote nothing" }
    exit 0
}
