# tcl/char/liberty.tcl -- the Liberty file of one corner from the characterization results.
#   tclsh tcl/char/liberty.tcl CORNER LEF OUT.lib RESULTS...
# RESULTS are build/char/CORNER/<cell>.tcl (characterize.tcl); LEF gives each cell's
# area (SIZE).  Units, thresholds and axes as hd's Liberty (spec/liberty.tcl).
# Deterministic: fixed number formats, no dates, no paths.
# Exit: 0 written, 2 set-up error (missing or inconsistent input), 3 nokit.
source [file join [file dirname [file normalize [info script]]] charlib.tcl]

namespace eval zc::lib {
    variable delay_template zocarry_delay_7x7
    variable power_template zocarry_power_7x7
}

proc zc::lib::f {x} {
    set s [format %.7f $x]
    if {$s eq "-0.0000000"} { set s 0.0000000 }
    return $s
}
proc zc::lib::flist {xs} { join [lmap x $xs {f $x}] ", " }

# MACRO -> {width height} from a LEF file
proc zc::lib::lef_sizes {lef} {
    set f [open $lef]; set text [read $f]; close $f
    set sizes {}
    set macro ""
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} { set macro $name; continue }
        if {$macro ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $line -> w h]} {
            dict set sizes $macro [list $w $h]
        }
        if {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $macro} { set macro "" }
    }
    return $sizes
}

proc zc::lib::table {out indent kind template idx1 idx2 rows} {
    set p [string repeat " " $indent]
    lappend out "$p$kind (\"$template\") \{"
    lappend out "$p    index_1(\"[flist $idx1]\");"
    lappend out "$p    index_2(\"[flist $idx2]\");"
    set vrows [lmap r $rows {format {"%s"} [flist $r]}]
    lappend out "$p    values([join $vrows ", \\\n$p           "]);"
    lappend out "$p\}"
    return $out
}

proc zc::lib::cell_lines {res area} {
    variable delay_template; variable power_template
    set cell [dict get $res cell]
    set info [zc::char::cell_info $cell]
    set slews [dict get $res slew_index]
    set L {}
    lappend L "    cell (\"$cell\") \{"
    lappend L "        area : [f $area];"
    lappend L "        cell_footprint : \"[dict get $info footprint]\";"
    lappend L "        cell_leakage_power : [f [dict get $res cell_leakage_power]];"
    lappend L "        dont_use : false;"
    dict for {when p} [dict get $res leakage] {
        lappend L "        leakage_power () \{" "            value : [f $p];" "            when : \"$when\";" "        \}"
    }
    lappend L "        pg_pin (\"VGND\") \{" "            pg_type : \"primary_ground\";" "            related_bias_pin : \"VNB\";" "            voltage_name : \"VGND\";" "        \}"
    lappend L "        pg_pin (\"VNB\") \{" "            pg_type : \"pwell\";" "            physical_connection : \"device_layer\";" "            voltage_name : \"VNB\";" "        \}"
    lappend L "        pg_pin (\"VPB\") \{" "            pg_type : \"nwell\";" "            physical_connection : \"device_layer\";" "            voltage_name : \"VPB\";" "        \}"
    lappend L "        pg_pin (\"VPWR\") \{" "            pg_type : \"primary_power\";" "            related_bias_pin : \"VPB\";" "            voltage_name : \"VPWR\";" "        \}"
    set related {
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";}
    foreach in [zc::char::inputs $cell] {
        set pd [dict get $res pins $in]
        lappend L "        pin (\"$in\") \{"
        lappend L "            capacitance : [f [dict get $pd capacitance]];"
        lappend L "            direction : \"input\";"
        lappend L "            fall_capacitance : [f [dict get $pd fall_capacitance]];"
        # an input's own max_transition (cell.tcl pins), else the library's
        set mt [zc::char::pin_max_transition $cell $in]
        lappend L "            max_transition : [f [expr {$mt ne "" ? $mt : [zc::char::lib default_max_transition]}]];"
        lappend L {*}[lrange [split $related \n] 1 end]
        lappend L "            rise_capacitance : [f [dict get $pd rise_capacitance]];"
        lappend L "        \}"
    }
    foreach out [lsort [zc::char::outputs $cell]] {
        set loads [dict get $res load_index $out]
        lappend L "        pin (\"$out\") \{"
        lappend L "            direction : \"output\";"
        lappend L "            function : \"[zc::char::function $cell $out]\";"
        foreach in [zc::char::inputs $cell] {
            # an input with no path to this output (no case sensitises it) has no arc
            if {![dict exists $res arcs "$in $out"]} continue
            set arc [dict get $res arcs "$in $out"]
            lappend L "            internal_power () \{" "                related_pin : \"$in\";"
            foreach t {fall_power rise_power} {
                set L [table $L 16 $t $power_template $slews $loads [dict get $arc $t]]
            }
            lappend L "            \}"
        }
        lappend L "            max_capacitance : [f [dict get $res max_capacitance $out]];"
        lappend L "            max_transition : [f [zc::char::lib default_max_transition]];"
        lappend L "            power_down_function : \"(!VPWR + VGND)\";"
        lappend L {*}[lrange [split $related \n] 1 end]
        foreach in [zc::char::inputs $cell] {
            if {![dict exists $res arcs "$in $out"]} continue
            # one timing group per arc: a unate arc, or one per side state where the
            # sense depends on the side inputs (with its when and sdf_cond)
            foreach tg [dict get $res arcs "$in $out" timing] {
                lappend L "            timing () \{"
                lappend L "                related_pin : \"$in\";"
                if {[dict get $tg when] ne ""} { lappend L "                sdf_cond : \"[dict get $tg sdf_cond]\";" }
                lappend L "                timing_sense : \"[dict get $tg timing_sense]\";"
                lappend L "                timing_type : \"combinational\";"
                if {[dict get $tg when] ne ""} { lappend L "                when : \"[dict get $tg when]\";" }
                foreach t {cell_fall cell_rise fall_transition rise_transition} {
                    set L [table $L 16 $t $delay_template $slews $loads [dict get $tg $t]]
                }
                lappend L "            \}"
            }
        }
        lappend L "        \}"
    }
    lappend L "    \}"
    return $L
}

proc zc::lib::main {argv} {
    variable delay_template; variable power_template
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh liberty.tcl CORNER LEF OUT.lib RESULTS..."
        exit 2
    }
    set argv [lassign $argv corner lef outfile]
    set c [zc::char::corner $corner]
    set vdd [dict get $c vdd]
    set sizes [lef_sizes $lef]
    set cells {}
    foreach rf $argv {
        set res [zc::char::read_results $rf]
        if {[dict get $res corner] ne $corner} { error "$rf is for corner [dict get $res corner], not $corner" }
        if {[llength [dict get $res faults]]} { error "$rf has faults: [dict get $res faults]" }
        dict set cells [dict get $res cell] $res
    }
    set name zocarry__$corner
    set s [zc::char::setting side_load]
    set L {}
    lappend L "/* $name -- zocarry carry cells at [dict get $c models] models, [format %.2f $vdd] V, [dict get $c temp] C."
    lappend L "   Generated by tcl/char/liberty.tcl from ngspice runs of each cell's netlist; do not edit."
    lappend L "   Tables: input ramps whose 20-80 % time is the index slew; delays 50 % to 50 %,"
    lappend L "   transitions 20-80 %, each edge from the DC state before it.  An arc whose sense is the"
    lappend L "   same in every side-input state that sensitises it is one unate timing group, each"
    lappend L "   table the worst over those states (every quantity on its own); an arc whose sense"
    lappend L "   depends on the side inputs is one unate group per state, with when and sdf_cond."
    lappend L "   The output not being timed carries"
    lappend L "   [f $s] pF.  Internal energy: supply energy of the output edge minus 1/2 C V^2 of"
    lappend L "   every load that switched, worst over the states (for SUM over the states in which the"
    lappend L "   carry does not switch; a carry edge always flips SUM, so its energy includes the sum stage)."
    lappend L "   max_capacitance: [format %g [expr {100 * [zc::char::setting maxcap_margin]}]] % of the load at which the worst"
    lappend L "   output transition at [f [lindex [zc::char::lib slew_index] end]] ns input slew reaches [f [zc::char::lib default_max_transition]] ns at [zc::char::setting maxcap_corner],"
    lappend L "   rounded down.  Coupling capacitors below [zc::char::setting coupling_floor_fF] fF are simulated as capacitance to ground."
    foreach cell [lsort [dict keys $cells]] {
        set res [dict get $cells $cell]
        set mc [lmap {o v} [dict get $res max_capacitance] {format "%s %s pF" $o [f $v]}]
        set cf [dict get $res coupling_floor]
        lappend L "   $cell: netlist [dict get $res netlist] ([dict get $cf count] couplings, [dict get $cf total_fF] fF, to ground), max_capacitance [join $mc {, }]."
        # inputs with their own max_transition: probed at it (not the largest slew)
        if {[dict exists $res pin_max_transition]} {
            set pm [lmap {p v} [dict get $res pin_max_transition] {format "%s %s ns" $p [f $v]}]
            lappend L "   $cell: max_transition of input [join $pm {, }] (its arcs probed at that slew for max_capacitance)."
        }
    }
    lappend L "*/"
    lappend L "library (\"$name\") \{"
    lappend L "    technology (\"cmos\");"
    lappend L "    delay_model : \"table_lookup\";"
    lappend L "    bus_naming_style : \"%s\[%d\]\";"
    lappend L "    time_unit : \"[zc::char::lib time_unit]\";"
    lappend L "    voltage_unit : \"[zc::char::lib voltage_unit]\";"
    lappend L "    current_unit : \"[zc::char::lib current_unit]\";"
    lappend L "    leakage_power_unit : \"[zc::char::lib leakage_power_unit]\";"
    lappend L "    pulling_resistance_unit : \"[zc::char::lib pulling_resistance_unit]\";"
    lassign [zc::char::lib capacitive_load_unit] cu cn
    lappend L "    capacitive_load_unit ([f $cu], \"$cn\");"
    lappend L "    revision : 1.0;"
    lappend L "    default_cell_leakage_power : 0.0;"
    lappend L "    default_fanout_load : 1.0;"
    lappend L "    default_inout_pin_cap : 0.0;"
    lappend L "    default_input_pin_cap : 0.0;"
    lappend L "    default_output_pin_cap : 0.0;"
    lappend L "    default_max_transition : [f [zc::char::lib default_max_transition]];"
    lappend L "    default_operating_conditions : \"$corner\";"
    lappend L "    operating_conditions (\"$corner\") \{"
    lappend L "        process : 1.0;" "        temperature : [f [dict get $c temp]];" "        tree_type : \"balanced_tree\";" "        voltage : [f $vdd];" "    \}"
    lappend L "    nom_process : 1.0;" "    nom_temperature : [f [dict get $c temp]];" "    nom_voltage : [f $vdd];"
    lappend L "    voltage_map (\"VPWR\", [f $vdd]);" "    voltage_map (\"VGND\", [f 0]);" "    voltage_map (\"VPB\", [f $vdd]);" "    voltage_map (\"VNB\", [f 0]);"
    set th [f [zc::char::lib delay_threshold]]
    foreach a {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise} { lappend L "    $a : $th;" }
    foreach e {fall rise} {
        lappend L "    slew_lower_threshold_pct_$e : [f [zc::char::lib slew_lower]];"
        lappend L "    slew_upper_threshold_pct_$e : [f [zc::char::lib slew_upper]];"
    }
    lappend L "    slew_derate_from_library : 1.0;"
    lappend L "    in_place_swap_mode : \"match_footprint\";"
    set n [zc::char::setting load_points]
    set ph [join [lmap k [lrange {1 2 3 4 5 6 7 8 9 10} 0 [expr {$n - 1}]] {format %d $k}] ", "]
    set ps [join [lmap k [lrange {1 2 3 4 5 6 7 8 9 10} 0 [expr {[llength [zc::char::lib slew_index]] - 1}]] {format %d $k}] ", "]
    lappend L "    lu_table_template (\"$delay_template\") \{" \
        "        variable_1 : \"input_net_transition\";" "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1 (\"$ps\");" "        index_2 (\"$ph\");" "    \}"
    lappend L "    power_lut_template (\"$power_template\") \{" \
        "        variable_1 : \"input_transition_time\";" "        variable_2 : \"total_output_net_capacitance\";" \
        "        index_1 (\"$ps\");" "        index_2 (\"$ph\");" "    \}"
    foreach cell [lsort [dict keys $cells]] {
        if {![dict exists $sizes $cell]} { error "$lef has no MACRO $cell (SIZE gives the area)" }
        lassign [dict get $sizes $cell] w h
        lappend L {*}[cell_lines [dict get $cells $cell] [expr {$w * $h}]]
    }
    lappend L "\}"
    file mkdir [file dirname $outfile]
    set fh [open $outfile.tmp w]
    puts $fh [join $L \n]
    close $fh
    file rename -force $outfile.tmp $outfile
    puts "liberty: [dict size $cells] cells at $corner -> $outfile"
}

if {[catch {zc::lib::main $argv} err]} {
    puts stderr "liberty: $err"
    exit 2
}
exit 0
