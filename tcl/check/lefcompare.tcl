# tcl/check/lefcompare.tcl -- gate 4.1 (text): the committed LEF is the regenerated LEF,
# character for character after nothing but line-ending normalisation (CRLF/CR -> LF).
#   tclsh tcl/check/lefcompare.tcl REGENERATED COMMITTED
# Exit: 0 identical, 1 different (first differing lines printed), 2 unreadable input.
source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] != 2} { zck::die "usage: lefcompare.tcl REGENERATED COMMITTED" }
lassign $argv reffile gotfile
proc normalised {f} { string map [list "\r\n" "\n" "\r" "\n"] [zck::read_file $f] }
set ref [normalised $reffile]
set got [normalised $gotfile]
if {$ref eq $got} {
    puts "lefcompare: [file tail $gotfile] equals [file tail $reffile] ([llength [split $ref \n]] lines, [string length $ref] characters)"
    exit 0
}
set lr [split $ref \n]; set lg [split $got \n]
set shown 0; set ndiff 0
for {set i 0} {$i < max([llength $lr], [llength $lg])} {incr i} {
    set a [lindex $lr $i]; set b [lindex $lg $i]
    if {$a eq $b} continue
    incr ndiff
    if {$shown < 10} {
        zck::fault "line [expr {$i + 1}]: committed '$b', regenerated '$a'"
        incr shown
    }
}
puts "lefcompare: $ndiff differing line(s) ([llength $lg] committed, [llength $lr] regenerated)"
exit 1
