# tcl/signoff/xor_kit.tcl -- no cell of ours may be a kit cell: one KLayout process
# XORs diff, poly, li1 and met1 of every top cell of the given GDS files against every
# cell of the kit's sky130_fd_sc_hd.gds, as drawn and mirrored (python/klayout/xor_kit.py).
#   tclsh tcl/signoff/xor_kit.tcl OUTDIR CELL.gds ?CELL.gds ...?
# Exit: 0 no copy, 1 a cell equals a kit cell, 2 tool or set-up error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] < 2} { puts stderr "usage: tclsh tcl/signoff/xor_kit.tcl OUTDIR CELL.gds ?CELL.gds ...?"; exit 2 }
zc::require_kit
set outdir [file normalize [lindex $argv 0]]
set gdss {}
foreach g [lrange $argv 1 end] {
    if {![file readable $g]} { so::die "no layout $g" }
    lappend gdss [file normalize $g]
}
file mkdir $outdir
set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
set log [file join $outdir xor_kit.log]
set code [so::run $log $python [file join $zc::root python klayout xor_kit.py] [zc::hd gds sky130_fd_sc_hd.gds] {*}$gdss]
puts -nonewline [so::read_file $log]
if {$code ni {0 1}} { so::die "xor_kit.py exited $code" }
exit $code
