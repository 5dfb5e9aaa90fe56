# tcl/check/stacheck.tcl -- gate 4.6: OpenSTA reads both Liberty files and times a tiny
# design that instantiates both cells (even bit, then odd bit on its inverted carry).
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

zck::write_file [file join $work tiny.v] {// two zocarry bits: even then odd on the even bit's inverted carry
module zc_tiny (a0, b0, a1, b1, ci, s0, s1, co);
  input a0, b0, a1, b1, ci;
  output s0, s1, co;
  wire c1_n;
  zocarry__mfa_even_1 u0 (.A(a0), .B(b0), .CI(ci), .SUM(s0), .COUT_N(c1_n));
  zocarry__mfa_odd_1  u1 (.A(a1), .B(b1), .CIN(c1_n), .SUM(s1), .COUT(co));
endmodule
}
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
    append script "puts \"== corner $c\"\n"
    append script "report_checks -corner $c -path_delay max -from \[get_ports ci\] -to \[get_ports co\] -format full\n"
    append script "report_checks -corner $c -path_delay max -group_path_count 8 -endpoint_path_count 1 -format end\n"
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
set paths [regexp -all {data arrival time} $log]
if {$paths < [llength $corners]} { zck::fault "sta timed $paths ci->co path(s) for [llength $corners] corners" }
foreach c $corners {
    if {![regexp "== corner $c\n.*?(\[0-9.\]+)\\s+data arrival time" $log -> arr]} {
        zck::fault "no ci -> co arrival at $c"
    } else { puts [format "stacheck: ci -> co arrival at %s: %s ns" $c $arr] }
}
zck::finish "stacheck"
