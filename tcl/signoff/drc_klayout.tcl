# tcl/signoff/drc_klayout.tcl -- the kit's KLayout deck (sky130A_mr.drc, FEOL + BEOL +
# off-grid) on our cells in rows composed in KLayout from the GDS files.
#   tclsh tcl/signoff/drc_klayout.tcl OUTDIR CELL.gds ?CELL.gds ...?
# The rows are those of the Magic check (so::placements): each cell between taps,
# and the abutment array; all in one top cell (one deck run), each configuration
# in its own band.  A CELL.mag must lie beside each CELL.gds (its FIXED_BBOX gives
# the placement width).  Findings are the <item>s of the report, printed by rule
# and cell.
# Exit: 0 no findings, 1 findings, 2 tool or set-up error, 3 nokit.
source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] < 2} { puts stderr "usage: tclsh tcl/signoff/drc_klayout.tcl OUTDIR CELL.gds ?CELL.gds ...?"; exit 2 }
zc::require_kit
set outdir [file normalize [lindex $argv 0]]
set gdss {}; set mags {}; set ours {}
foreach g [lrange $argv 1 end] {
    set g [file normalize $g]
    set m [file rootname $g].mag
    if {![file readable $g]} { so::die "no layout $g" }
    if {![file readable $m]} { so::die "no $m beside $g (its FIXED_BBOX gives the width)" }
    lappend gdss $g; lappend mags $m; lappend ours [file rootname [file tail $g]]
}
set work [file join $outdir klayout]
file delete -force $work
file mkdir $work
set width [so::array_widths $mags]

set configs {}
foreach c $ours { lappend configs single_$c [so::placements single $c $width] }
lappend configs drc_array [so::placements array $ours $width]

# one top cell; configuration k in the band y >= k * band
set band [expr {2 * $so::row_um + 10.0}]
set top drc_all
set spec "read [zc::hd gds sky130_fd_sc_hd.gds]\n"
foreach g $gdss { append spec "read $g\n" }
append spec "top $top\n"
set k 0
foreach {name places} $configs {
    set y0 [expr {$k * $band}]
    foreach p $places {
        lassign $p cell o x y
        append spec [format "inst %s %s %.3f %.3f %.3f %.3f\n" $cell $o $x [expr {$y + $y0}] [dict get $width $cell] $so::row_um]
    }
    incr k
}
so::write_file [file join $work compose.spec] $spec

set t0 [clock milliseconds]
set gds [file join $work $top.gds]
set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
set code [so::run [file join $work compose.log] $python [file join $zc::root python klayout compose.py] [file join $work compose.spec] $gds]
if {$code != 0} { puts [so::read_file $work/compose.log]; so::die "compose.py exited $code" }

# two cores are this check's share of the machine
set report [file join $work $top.lyrdb]
set code [so::run [file join $work deck.log] klayout -b -r [zc::kit libs.tech klayout drc sky130A_mr.drc] \
              -rd input=$gds -rd top_cell=$top -rd report=$report \
              -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2]
if {$code != 0 || ![file exists $report]} { puts [so::read_file $work/deck.log]; so::die "klayout deck exited $code" }

# count the <item>s.  The deck runs hierarchically: a finding inside a cell is
# reported once in that cell's coordinates; findings in the top cell are
# attributed to the configuration whose band they lie in.
set text [so::read_file $report]
set items [regexp -all -inline {<item>.*?</item>} $text]
set nitems [regexp -all {<item>} $text]
if {$nitems != [llength $items]} { so::die "cannot parse $report" }
set names [dict keys $configs]
set byrule [dict create]
foreach it $items {
    set rule ?; set cell ?; set at ?
    regexp {<category>'?([^<']*)'?</category>} $it -> rule
    regexp {<cell>([^<]*)</cell>} $it -> cell
    if {[regexp {<value>[^:]*: *\(?\(?(-?[0-9.]+),(-?[0-9.]+)} $it -> x y]} {
        set at "$x,$y"
        if {$cell eq $top} {
            # a band holds its rows and 5 um of margin on either side
            set k [expr {int(floor(($y + 5.0) / $band))}]
            if {$k >= 0 && $k < [llength $names]} { set cell "$top ([lindex $names $k])" }
        }
    }
    set key [list $rule $cell]
    if {![dict exists $byrule $key]} { dict set byrule $key [list 0 $at] }
    lassign [dict get $byrule $key] n first
    dict set byrule $key [list [incr n] $first]
}
dict for {key v} $byrule {
    lassign $key rule cell
    puts "  $rule in $cell: [lindex $v 0] (first at [lindex $v 1] um)"
}
puts "  configurations: [join $names {, }]"
puts [format "drc klayout: %d items in %d configurations (%.1f s)" $nitems [llength $names] [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit [expr {$nitems > 0 ? 1 : 0}]
