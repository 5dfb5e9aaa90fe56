# tcl/block/lvs.tcl -- netgen LVS of the merged block GDS against the routed netlist (gate 6).
#   tclsh tcl/block/lvs.tcl ?GDS? ?VERILOG? ?OUTDIR?
# Defaults: the flow's 6_final.gds, $flow/signoff/rca4.pwr.v (tcl/block/powered_netlist.tcl),
# $flow/signoff/lvs.  Layout side: Magic gds read, extract unique, extract all,
# ext2spice lvs.  Schematic side: the powered Verilog over the kit's cell SPICE and our
# hand schematics.  Pass: a unique match, no property errors, nothing unmatched.
# Exit 0 match, 1 mismatch, 2 tool error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]
zc::require_kit
lassign $argv gds vlog out
if {$gds eq ""} { set gds $zb::results/6_final.gds }
if {$vlog eq ""} { set vlog [file join $zb::signoff $zb::design.pwr.v] }
if {$out eq ""} { set out [file join $zb::signoff lvs] }
set kit_spice [zc::hd spice sky130_fd_sc_hd.spice]
set setup [zc::kit libs.tech netgen ${zc::pdk}_setup.tcl]
set our_spice {}
foreach cell $zb::our_cells { lappend our_spice [file join $zc::root cells $cell schematic.spice] }
zb::need $gds $vlog $kit_spice $setup {*}$our_spice
set gds [file normalize $gds]; set vlog [file normalize $vlog]; set out [file normalize $out]
file mkdir $out
foreach f [glob -nocomplain -directory $out *.ext *.spice lvs.*] { file delete $f }
set t0 [clock milliseconds]

# layout netlist: Magic writes its .ext files in the working folder, so run it in $out
set ::env(ZC_GDS) $gds; set ::env(ZC_TOP) $zb::design
set err [zb::magic $out [file join $zc::root tcl block lvs_extract_body.tcl]]
if {$err ne "" || ![file exists $out/$zb::design.spice]} {
    puts stderr "error: Magic extraction failed ($err), see $out/magic.log"
    exit $zc::EXIT_FAULT
}
set t1 [clock milliseconds]

set ::env(ZC_LAY) $out/$zb::design.spice
set ::env(ZC_VLOG) $vlog
set ::env(ZC_KIT_SPICE) $kit_spice
set ::env(ZC_OUR_SPICE) $our_spice
set ::env(ZC_SETUP) $setup
set ::env(ZC_REPORT) $out/lvs.txt
# netgen's exit status is always 0: the verdict comes from its report
catch {exec sh -c "cd '$out' && netgen -batch source '[file join $zc::root tcl block lvs_netgen_body.tcl]' </dev/null" \
        > $out/netgen.log 2>@1}
if {![file exists $out/lvs.txt] || ![file exists $out/lvs.json]} {
    puts stderr "error: netgen wrote no report, see $out/netgen.log"
    exit $zc::EXIT_FAULT
}
set t2 [clock milliseconds]

# the verdict: netgen's final result line, and no property errors anywhere
set report [zb::slurp $out/lvs.txt]
regexp -line {^Final result:\s*(.*)$} $report -> final
if {![info exists final]} { set final "none" }
set unique [expr {$final eq "Circuits match uniquely."}]
set property_errors [regexp {Property errors were found} $report]

# the JSON: every compared cell has no unmatched nets or devices and equal pin lists
package require json
set results [json::json2dict [zb::slurp $out/lvs.json]]
set bad {}
foreach r $results {
    set names [expr {[dict exists $r name] ? [dict get $r name] : {?}}]
    foreach key {badnets badelements properties} {
        if {[dict exists $r $key] && [llength [dict get $r $key]] > 0} { lappend bad "$names: $key" }
    }
    if {[dict exists $r pins]} {
        lassign [dict get $r pins] p1 p2
        if {[llength $p1] != [llength $p2]} { lappend bad "$names: pin count [llength $p1] vs [llength $p2]" }
    }
    foreach key {devices nets} {
        if {[dict exists $r $key]} {
            lassign [dict get $r $key] n1 n2
            if {$n1 != $n2} { lappend bad "$names: $key $n1 vs $n2" }
        }
    }
}
puts "lvs: [file tail $gds] vs [file tail $vlog]: final result \"$final\",\
 property errors [expr {$property_errors ? {yes} : {none}}], JSON faults [llength $bad]\
 (extract [expr {($t1 - $t0) / 1000.0}] s, compare [expr {($t2 - $t1) / 1000.0}] s)"
foreach b $bad { puts "  $b" }
if {!$unique || $property_errors || [llength $bad]} {
    puts "FAIL: LVS, see $out/lvs.txt"
    exit 1
}
puts "PASS: LVS unique match"
exit 0
