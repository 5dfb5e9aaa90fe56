# tcl/check/stacheck.tcl -- gate 4.6: OpenSTA reads both Liberty files and times a tiny
# design with one instance of every cell of the list (each pin on a port of its own).
#   tclsh tcl/check/stacheck.tcl ?TT_LIB SS_LIB?     (default: lib/zocarry__<corner>.lib)
# Exit: 0 both corners timed, 1 OpenSTA reported an error or warning, found no path or a
# cell is missing, or a Liberty file holds a non_unate timing group; 2 set-up error.
source [file join [file dirname [info script]] common.tcl]

set corners [dict keys $zc::corners]
if {[llength $argv] == 0} {
    set libs [lmap c $corners { file join $zc::root lib zocarry__$c.lib }]
} elseif {[llength $argv] == [llength $corners]} {
    set libs [lmap f $argv { file normalize $f }]
} else { zck::die "usage: stacheck.tcl ?[join [lmap c $corners { string cat ${c}_LIB }]]?" }
foreach f $libs { if {![file readable $f]} { zck::die "cannot read $f" } }
# every arc unate: one whose sense depends on the side inputs is split by condition
foreach f $libs {
    set n [regexp -all {timing_sense\s*:\s*"?non_unate} [zck::read_file $f]]
    if {$n} { zck::fault "[file tail $f]: $n non_unate timing group(s)" }
}
set work [zck::workdir sta]

# a tiny design of one instance of every cell of the list, each pin on a port of its own
lassign {{} {} {}} ports decls insts
foreach cell $zc::cells {
    lassign [zck::model_ports $cell] ins outs
    set u u_$cell
    set conn {}
    foreach p $ins { lappend ports ${u}_$p; lappend decls "  input ${u}_$p;"; lappend conn ".$p\(${u}_$p\)" }
    foreach p $outs { lappend ports ${u}_$p; lappend decls "  output ${u}_$p;"; lappend conn ".$p\(${u}_$p\)" }
    lappend insts "  $cell $u ([join $conn {, }]);"
}
zck::write_file [file join $work tiny.v] "// one instance of every zocarry cell
module zc_tiny ([join $ports {, }]);
[join $decls \n]
[join $insts \n]
endmodule
"
set script "define_corners [join $corners]\n"
foreach c $corners f $libs { append script "read_liberty -corner $c {$f}\n" }
append script {read_verilog tiny.v
link_design zc_tiny
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.0034 [all_outputs]
}
foreach c $corners {
    foreach cell $zc::cells {
        append script "puts \"== corner $c cell $cell\"\n"
        append script "report_checks -corner $c -path_delay max -to \[get_ports u_${cell}_*\] -format full\n"
    }
}
zck::write_file [file join $work tiny.tcl] $script
set here [pwd]; cd $work
set rc [catch {exec sta -no_init -no_splash -exit tiny.tcl 2>@1} log]
cd $here
zck::write_file [file join $work sta.log] $log
puts $log
if {$rc && ![string length $log]} { zck::die "sta did not run" }
foreach l [split $log \n] {
    if {[regexp {^(Error|Warning)} $l]} { zck::fault "sta: $l" }
}
# every cell timed at every corner: its worst path to its outputs
foreach c $corners {
    foreach cell $zc::cells {
        if {![regexp "== corner $c cell $cell\n(?:(?!== corner).)*?(\[0-9.\]+)\\s+data arrival time" $log -> arr]} {
            zck::fault "no path through $cell at $c"
        } else { puts [format "stacheck: worst arrival at the outputs of %s at %s: %s ns" $cell $c $arr] }
    }
}
zck::finish "stacheck"
