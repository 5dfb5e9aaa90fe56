# tcl/signoff/lvs.tcl -- netgen LVS of a cell's layout against its hand schematic.
#   tclsh tcl/signoff/lvs.tcl LAYOUT CELL OUTDIR ?SCHEMATIC?
#   LAYOUT     .mag or .gds (extracted here with extract.tcl lvs) or an extracted .spice
#   SCHEMATIC  default cells/CELL/schematic.spice; the kit SPICE for kit cells
# netgen always exits 0, so the verdict is parsed: pass only when the final result
# is "Circuits match uniquely.", no property errors are reported, and the JSON
# shows no bad nets, no bad devices, no property mismatches and equal pins.
# Exit: 0 match, 1 mismatch, 2 tool or set-up error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]
package require json

if {[llength $argv] ni {3 4}} { puts stderr "usage: tclsh tcl/signoff/lvs.tcl LAYOUT CELL OUTDIR ?SCHEMATIC?"; exit 2 }
lassign $argv layout cell outdir schematic
zc::require_kit
set layout [file normalize $layout]
set outdir [file normalize $outdir]
if {$schematic eq ""} {
    set schematic [file join $zc::root cells $cell schematic.spice]
    if {![file exists $schematic] && [string match sky130_fd_sc_hd__* $cell]} {
        set schematic [zc::hd spice sky130_fd_sc_hd.spice]
    }
}
set schematic [file normalize $schematic]
foreach f [list $layout $schematic] { if {![file readable $f]} { so::die "cannot read $f" } }
file mkdir $outdir
set t0 [clock milliseconds]

if {[string tolower [file extension $layout]] eq ".spice"} {
    set netlist $layout
} else {
    set code [so::run [file join $outdir extract.log] [info nameofexecutable] \
                  [file join $so::dir extract.tcl] lvs $layout $cell $outdir]
    if {$code != 0} { puts [so::read_file $outdir/extract.log]; so::die "extraction exited $code" }
    set netlist [file join $outdir $cell.lvs.spice]
}

set out [file join $outdir $cell.lvs.out]
set json [file rootname $out].json
file delete -force $out $json
set code [so::run [file join $outdir netgen.log] netgen -batch lvs "$netlist $cell" "$schematic $cell" \
              [zc::kit libs.tech netgen ${zc::pdk}_setup.tcl] $out -json]
if {$code != 0 || ![file exists $out] || ![file exists $json]} {
    puts [so::read_file $outdir/netgen.log]; so::die "netgen exited $code without a report"
}

set faults {}
# -- the text report: the last "Final result" and any property errors
set report [so::read_file $out]
set finals [regexp -all -inline {Final result:\s*([^\n]*)} $report]
set final [string trim [lindex $finals end]]
if {$final ne "Circuits match uniquely."} { lappend faults "final result: [expr {$final eq {} ? {none} : $final}]" }
if {[string match "*Property errors were found*" $report]} { lappend faults "property errors were found" }
# -- the JSON: every compared circuit
set top_seen 0
foreach c [json::json2dict [so::read_file $json]] {
    set name [expr {[dict exists $c name] ? [lindex [dict get $c name] 0] : "?"}]
    if {$name eq $cell} {
        set top_seen 1
        lassign [dict get $c nets] n1 n2
        set d1 {}; set d2 {}
        lassign [dict get $c devices] dl1 dl2
        foreach d $dl1 { append d1 "[lindex $d 0] [lindex $d 1]; " }
        foreach d $dl2 { append d2 "[lindex $d 0] [lindex $d 1]; " }
        puts "lvs $cell: layout $n1 nets, $d1"
        puts "lvs $cell: schematic $n2 nets, $d2"
    }
    foreach key {badnets badelements} {
        if {[dict exists $c $key] && [llength [dict get $c $key]]} {
            lappend faults "$name: [llength [dict get $c $key]] $key"
        }
    }
    if {[dict exists $c properties] && [llength [dict get $c properties]]} {
        lappend faults "$name: [llength [dict get $c properties]] property mismatches"
    }
    if {[dict exists $c pins]} {
        lassign [dict get $c pins] p1 p2
        if {[llength $p1] != [llength $p2] || [lsort $p1] ne [lsort $p2]} {
            lappend faults "$name: pins differ: layout {$p1} schematic {$p2}"
        }
    }
}
if {!$top_seen} { lappend faults "netgen compared no circuit named $cell" }

set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {[llength $faults]} {
    foreach f $faults { puts "  $f" }
    puts "lvs $cell: FAIL, [llength $faults] faults (report $out, $secs s)"
    exit 1
}
puts "lvs $cell: PASS, circuits match uniquely, pins equal ($secs s)"
exit 0
