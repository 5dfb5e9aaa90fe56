# tcl/block/spec_check.tcl -- compare the block's applied constraints with issue 2.
#   tclsh tcl/block/spec_check.tcl ?-sdc F? ?-corners F? ?-config F? ?-spec F?
# Defaults: blocks/rca4/constraint.sdc, spec/corners.tcl, blocks/rca4/config.mk,
# tests/cases/issue2_spec.tcl.  The SDC is loaded by OpenSTA on the block's netlist
# with the kit's tt Liberty and read back from what STA holds (period by query, the
# rest from its write_sdc); the corner table is sourced; the flow's variables come
# from the flow's own Makefile (print-VAR).  Exit 0 all equal, 1 a difference, 2 error.
source [file join [file dirname [info script]] common.tcl]
zc::require_kit
array set opt [list -sdc [file join $zc::root blocks rca4 constraint.sdc] \
    -corners [file join $zc::root spec corners.tcl] \
    -config [file join $zc::root blocks rca4 config.mk] \
    -spec [file join $zc::root tests cases issue2_spec.tcl]]
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "usage: spec_check.tcl ?-sdc F? ?-corners F? ?-config F? ?-spec F?"; exit 2 }
    set opt($k) [file normalize $v]
}
zb::need $opt(-sdc) $opt(-corners) $opt(-config) $opt(-spec)
source $opt(-spec)
set want $issue2::sdc

set faults 0
proc compare {what got expect} {
    set same [expr {[string is double -strict $got] && [string is double -strict $expect]
                    ? abs($got - $expect) <= 1e-9 * max(1.0, abs($expect)) : $got eq $expect}]
    puts [format "%-4s %-34s %-40s issue: %s" [expr {$same ? "ok" : "DIFF"}] $what $got $expect]
    if {!$same} { incr ::faults }
}

# --- the SDC as OpenSTA applies it
set run [file normalize [zb::env_or ZC_RUN [file join $zb::signoff spec]]]
file mkdir $run
set canon [file join $run applied.sdc]
set script [file join $run read_sdc.tcl]
set fh [open $script w]
puts $fh [list read_liberty [zb::kit_lib tt_025C_1v80]]
puts $fh [list read_verilog [file join $zc::root blocks rca4 rca4.v]]
puts $fh "link_design $zb::design"
puts $fh [list read_sdc $opt(-sdc)]
puts $fh "puts \"period \[get_property \[get_clocks [dict get $want clock_name]\] period\]\""
puts $fh "puts \"clock_ports \[get_full_name \[get_property \[get_clocks [dict get $want clock_name]\] sources\]\]\""
puts $fh [list write_sdc -no_timestamp -digits 6 $canon]
puts $fh "exit 0"
close $fh
# our adders have no Liberty here: OpenSTA makes black boxes of them, which is all the SDC needs
if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} out] || ![file exists $canon]} {
    puts stderr "error: OpenSTA could not apply $opt(-sdc): $out"
    exit 2
}
regexp -line {^period (\S+)} $out -> period
regexp -line {^clock_ports (.*)$} $out -> clock_ports
compare "clock [dict get $want clock_name] period (ns)" $period [dict get $want period]
compare "clock [dict get $want clock_name] source port" $clock_ports [dict get $want clock_port]

# read back the canonical SDC: one value per port, all of them must be the issue's
set applied [split [zb::slurp $canon] \n]
proc lines_of {cmd} { lsearch -all -inline -glob $::applied "$cmd *" }
proc one_value {what lines pattern} {
    set values {}
    foreach l $lines { if {[regexp $pattern $l -> v]} { lappend values $v } }
    set values [lsort -unique -real $values]
    if {[llength $values] != 1} { puts "DIFF $what: [llength $values] different values ($values)"; incr ::faults; return "" }
    return $values
}
# ports each constraint must reach
set inputs {}; set outputs {}
foreach l [split [zb::slurp [file join $zc::root blocks rca4 rca4.v]] \n] {
    if {[regexp {^\s*(input|output)\s+wire\s+(\[(\d+):(\d+)\]\s+)?(\w+)} $l -> dir - hi lo name]} {
        set bits [list $name]
        if {$hi ne ""} { set bits {}; for {set i $lo} {$i <= $hi} {incr i} { lappend bits "$name\[$i\]" } }
        if {$dir eq "input"} { lappend inputs {*}$bits } else { lappend outputs {*}$bits }
    }
}
set data_inputs [lsearch -all -inline -not -exact $inputs [dict get $want clock_port]]
proc ports_of {lines} {
    set ports {}
    foreach l $lines { if {[regexp {\[get_ports \{([^\}]*)\}\]} $l -> p]} { lappend ports $p } }
    lsort $ports
}
proc compare_ports {what lines ports} {
    set got [ports_of $lines]
    set same [expr {$got eq [lsort $ports]}]
    puts [format "%-4s %-34s %s" [expr {$same ? "ok" : "DIFF"}] "$what on" [expr {$same ? "all [llength $ports] ports" : "$got, wanted [lsort $ports]"}]]
    if {!$same} { incr ::faults }
}

set unc [lines_of set_clock_uncertainty]
compare "clock uncertainty (ns)" [one_value uncertainty $unc {^set_clock_uncertainty (\S+) }] [dict get $want uncertainty]
set ind [lines_of set_input_delay]
compare "input delay (ns)" [one_value "input delay" $ind {^set_input_delay (\S+) -clock \[get_clocks \{(?:\w+)\}\]}] [dict get $want input_delay]
compare_ports "input delay" $ind $data_inputs
set outd [lines_of set_output_delay]
compare "output delay (ns)" [one_value "output delay" $outd {^set_output_delay (\S+) -clock }] [dict get $want output_delay]
compare_ports "output delay" $outd $outputs
set drv [lines_of set_driving_cell]
compare "driving cell" [lsort -unique [lmap l $drv { lindex [regexp -inline {\-lib_cell (\S+)} $l] 1 }]] [dict get $want driving_cell]
compare_ports "driving cell" $drv $data_inputs
set load [lines_of set_load]
compare "output load (pF)" [one_value load $load {^set_load -pin_load (\S+) }] [dict get $want load]
compare_ports "output load" $load $outputs
set der [lines_of set_timing_derate]
compare "derate early" [one_value "derate early" [lsearch -all -inline $der "*-early *"] {^set_timing_derate -early (\S+)$}] [dict get $want derate_early]
compare "derate late" [one_value "derate late" [lsearch -all -inline $der "*-late *"] {^set_timing_derate -late (\S+)$}] [dict get $want derate_late]
if {[llength $der] != 2} { puts "DIFF derates: [llength $der] set_timing_derate lines, wanted one early and one late (all cells, all paths)"; incr faults }
compare "max transition (ns)" [one_value "max transition" [lines_of set_max_transition] {^set_max_transition (\S+) \[current_design\]}] [dict get $want max_transition]
compare "max fanout" [one_value "max fanout" [lines_of set_max_fanout] {^set_max_fanout (\S+) \[current_design\]}] [dict get $want max_fanout]

# --- the corner table and the files the block's timing takes from it
namespace eval zc { variable corners {} }
source $opt(-corners)
compare "corners" [lsort [dict keys $zc::corners]] [lsort [dict keys $issue2::corners]]
dict for {corner spec} $issue2::corners {
    if {![dict exists $zc::corners $corner]} { continue }
    set row [dict get $zc::corners $corner]
    compare "$corner device models" [dict get $row models] [dict get $spec models]
    compare "$corner supply (V)" [dict get $row vdd] [dict get $spec vdd]
    compare "$corner temperature (C)" [dict get $row temp] [dict get $spec temp]
    compare "$corner RC corner" [dict get $row rc] [dict get $spec rc]
    compare "$corner RC rule file" [dict get $row rcx] [dict get $spec rcx]
    compare "$corner kit Liberty" [dict get $row hdlib] sky130_fd_sc_hd__[dict get $spec liberty].lib
    compare "$corner our Liberty" [file tail [zb::our_lib $corner]] zocarry__[dict get $spec liberty].lib
    # the rule file the block's extraction would open (tcl/block/rcx.tcl)
    set rules [zc::kit libs.tech openlane [dict get $row rcx]]
    if {![file readable $rules]} { puts "DIFF $corner: no rule file $rules"; incr faults }
}

# --- the flow's variables, as the flow's own Makefile sees them
set mk [list make --no-print-directory -C $run -f [file join [zb::env_or FLOW_HOME /opt/orfs/flow] Makefile] \
    DESIGN_CONFIG=$opt(-config)]
set names [concat OR_SEED SDC_FILE [dict keys $issue2::flow]]
if {[catch {exec {*}$mk {*}[lmap n $names {string cat print- $n}] 2>@1} vars]} {
    puts stderr "error: the flow could not read $opt(-config): $vars"
    exit 2
}
foreach n $names {
    set v ""
    regexp -line "^$n: (.*)\$" $vars -> v
    set flowvar($n) [string trim $v]
}
if {![string is integer -strict $flowvar(OR_SEED)]} { puts "DIFF OR_SEED is not a fixed integer: '$flowvar(OR_SEED)'"; incr faults } else { puts "ok   OR_SEED                            $flowvar(OR_SEED)" }
compare "flow SDC_FILE" [file normalize $flowvar(SDC_FILE)] [file normalize [file join $zc::root blocks rca4 constraint.sdc]]
dict for {n v} $issue2::flow { compare "flow $n" $flowvar($n) $v }

if {$faults} { puts "FAIL: $faults difference(s) from issue 2"; exit 1 }
puts "PASS: constraints, corners and flow settings are the issue's"
exit 0
