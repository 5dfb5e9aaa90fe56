# tcl/signoff/drc_magic.tcl -- Magic full DRC of our cells in rows.
#   tclsh tcl/signoff/drc_magic.tcl OUTDIR CELL.mag ?CELL.mag ...?
# Checks, each flattened and run with `drc euclidean on; drc style drc(full)`:
#   single_<cell>  the cell between two sky130_fd_sc_hd__tapvpwrvgnd_1 (a lone cell
#                  always shows nwell.4 / LU tap faults)
#   drc_array      every ordered pair of the given cells in N and FN, each beside
#                  kit cells, row 2 rotated 180 degrees on the shared rail, taps at
#                  both ends (so::placements, the same geometry as the KLayout check)
# Cell names are the .mag file names; kit cells come from the kit's mag path.
# Errors are the boxes of `drc listall why`; each rule and count is printed.
# Exit: 0 no errors, 1 errors found, 2 tool or set-up error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] < 2} { puts stderr "usage: tclsh tcl/signoff/drc_magic.tcl OUTDIR CELL.mag ?CELL.mag ...?"; exit 2 }
zc::require_kit
set outdir [file normalize [lindex $argv 0]]
set mags {}
foreach m [lrange $argv 1 end] {
    set m [file normalize $m]
    if {![file readable $m]} { so::die "no layout $m" }
    lappend mags $m
}
set work [file join $outdir magic]
file delete -force $work
file mkdir $work
# our cells are read from copies (Magic may write beside what it loads)
set ours {}
foreach m $mags {
    set c [file rootname [file tail $m]]
    file copy $m [file join $work $c.mag]
    lappend ours $c
}
set width [so::array_widths $mags]

set configs {}
foreach c $ours { lappend configs single_$c [so::placements single $c $width] }
lappend configs drc_array [so::placements array $ours $width]

# Magic body: compose each configuration, flatten it, check the flat cell
set magic_orient {N {} FN h S 180 FS v}
set body "    drc off\n    addpath [list [zc::hd mag]]\n    set res \[open results.txt w\]\n"
append body {
    box 0 0 1um 1um
    set per_um [lindex [box values] 2]
}
foreach {name places} $configs {
    append body "    load [list $name] -silent\n    box 0 0 0 0\n"
    foreach p $places {
        lassign $p cell o x y
        append body "    box position ${x}um ${y}um; getcell [list $cell] [dict get $magic_orient $o]\n"
    }
    append body [string map [list @NAME@ [list $name] @N@ [llength $places]] {
    flatten @NAME@_flat
    load @NAME@_flat
    drc euclidean on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set found [drc listall why]
    puts $res [list config @NAME@ @N@]
    foreach {why boxes} $found {
        set first [lmap v [lindex $boxes 0] {format %.3f [expr {double($v) / $per_um}]}]
        puts $res [list error $why [llength $boxes] $first]
    }
    flush $res
    }]
}
append body "    close \$res\n"

set t0 [clock milliseconds]
set code [so::magic $work drc $body]
set results [file join $work results.txt]
if {$code != 0 || ![file exists $results]} { so::die "magic exited $code, see $work/drc.log" }

set total 0
set nconfig 0
set cur ""
foreach line [split [string trim [so::read_file $results]] \n] {
    switch [lindex $line 0] {
        config {
            set cur [lindex $line 1]
            incr nconfig
            set count($cur) 0
            puts "drc magic: $cur ([lindex $line 2] instances)"
        }
        error {
            lassign $line - why n first
            puts "  $why: $n (first at $first um)"
            incr count($cur) $n
            incr total $n
        }
    }
}
if {$nconfig != [llength $configs] / 2} { so::die "magic checked $nconfig of [expr {[llength $configs] / 2}] configurations, see $work/drc.log" }
foreach {name places} $configs { puts [format "  %-40s %d errors" $name $count($name)] }
puts [format "drc magic: %d errors in %d configurations (%.1f s)" $total $nconfig [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit [expr {$total > 0 ? 1 : 0}]
