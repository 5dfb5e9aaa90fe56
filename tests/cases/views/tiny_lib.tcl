# tests/cases/views/tiny_lib.tcl -- a tiny Liberty of one cell made from its own bench
# results, to exercise the Liberty side of arccheck.tcl on a cell before its real Liberty
# exists (the Manchester section: 9 inputs, 4 outputs, 24 arcs).
#   tclsh tests/cases/views/tiny_lib.tcl RESULTS OUT
# RESULTS is an arcsim.tcl file; OUT gets a library named after its corner with the cell:
#   - per output a 2 x 3 table grid: index_1 the bench's two slews, index_2 the bench's two
#     loads and a third load of that output's own (per-output load axes, as the real
#     Liberty has them: each output's index_2 ends at its max_capacitance), written in
#     each table (no template index);
#   - per simulated arc one unconditional unate timing group (the bench's sense), every
#     table holding the bench's worst state at the two bench points (grid points, so the
#     lookup returns them exactly) and filler elsewhere; one internal_power group per
#     arc with the bench's worst energies at the first point;
#   - every input's capacitances (the bench's largest), a leakage_power group per bench
#     leakage state.
# arccheck on it must pass; a damaged copy must fail where it was damaged.
source [file join [file dirname [info script]] .. .. .. tcl check common.tcl]
source [file join $zc::root tcl check arcref.tcl]
if {[llength $argv] != 2} { zck::die "usage: tiny_lib.tcl RESULTS OUT" }
lassign $argv rfile out
set res [zck::arcsim_load $rfile]
set cell [dict get $res cell]
set corner [dict get $res corner]
lassign [zck::model_ports $cell] ins outs
set points [dict get $res points]
if {[llength $points] != 2} { zck::die "tiny_lib wants two bench points" }
lassign [lsort -real -index 0 $points] p_lo p_hi
set slews [list [lindex $p_lo 0] [lindex $p_hi 0]]
# the point index of each grid corner (slew, load) that is a bench point
proc point_at {si lj} {
    global points slews loads_of o
    set pi 0
    foreach p $points {
        if {[lindex $p 0] == [lindex $slews $si] && [lindex $p 1] == [lindex [dict get $loads_of $o] $lj]} { return $pi }
        incr pi
    }
    return -1
}
set loads_of [dict create]
set i 0
foreach o $outs {
    set ls [lsort -real -unique [list [lindex $points 0 1] [lindex $points 1 1] [expr {0.01 + 0.005 * $i}]]]
    dict set loads_of $o $ls
    incr i
}
proc fmt {l} { join [lmap v $l { format %.7f $v }] ", " }
# a table of ARC's TABLE: bench worst at bench points, filler (the first point's value,
# or the mean of the row's bench values) elsewhere
proc table_text {arc table ind} {
    global res o slews loads_of points
    set ls [dict get $loads_of $o]
    set rows {}
    for {set si 0} {$si < 2} {incr si} {
        set row {}
        for {set lj 0} {$lj < [llength $ls]} {incr lj} {
            set pi [point_at $si $lj]
            if {$pi >= 0 && [llength [lmap r [zck::arc_runs $res $arc $pi] { if {![dict exists $r $table]} continue; set r }]]} {
                lappend row [zck::arc_ref $res $arc $table $pi max]
            } else {
                lappend row [zck::arc_ref $res $arc $table 0 max]
            }
        }
        lappend rows "\"[fmt $row]\""
    }
    set t "$ind$table (\"tiny_tmpl\") {\n$ind    index_1 (\"[fmt $slews]\");\n$ind    index_2 (\"[fmt $ls]\");\n"
    append t "$ind    values ([join $rows ", \\\n$ind            "]);\n$ind}\n"
}
set L "/* tiny Liberty of $cell made by tests/cases/views/tiny_lib.tcl from [file tail $rfile]; for arccheck tests only */\n"
append L "library (\"zocarry__$corner\") {\n    time_unit : \"1ns\";\n    leakage_power_unit : \"1nW\";\n    capacitive_load_unit (1.0000000, \"pf\");\n"
append L "    lu_table_template (\"tiny_tmpl\") {\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n    }\n"
append L "    cell (\"$cell\") {\n"
foreach lk [zck::leakages $res] {
    set when [join [lmap {p v} [dict get $lk state] { expr {$v ? $p : "!$p"} }] &]
    append L "        leakage_power () {\n            value : [format %.7f [dict get $lk power]];\n            when : \"$when\";\n        }\n"
}
foreach p $ins {
    append L "        pin (\"$p\") {\n            direction : \"input\";\n"
    foreach k {capacitance rise_capacitance fall_capacitance} { append L "            $k : [format %.7f [zck::cap_ref $res $p $k]];\n" }
    append L "        }\n"
}
foreach o $outs {
    append L "        pin (\"$o\") {\n            direction : \"output\";\n"
    foreach arc [zck::arc_list $res] {
        lassign $arc ain aout
        if {$aout ne $o} continue
        append L "            timing () {\n                related_pin : \"$ain\";\n                timing_sense : \"[zck::arc_sense $res $arc]\";\n"
        foreach t {cell_rise cell_fall rise_transition fall_transition} { append L [table_text $arc $t "                "] }
        append L "            }\n"
        append L "            internal_power () {\n                related_pin : \"$ain\";\n"
        foreach t {rise_power fall_power} { append L [table_text $arc $t "                "] }
        append L "            }\n"
    }
    append L "        }\n"
}
append L "    }\n}\n"
zck::write_file $out $L
puts "tiny_lib: $cell $corner, [llength [zck::arc_list $res]] arcs -> $out"
