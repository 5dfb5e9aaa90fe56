# tests/cases/extract/scale_caps.tcl -- a copy of a netlist with every capacitor of
# its subckt scaled by FACTOR (the rest of the text unchanged), for the tests of the
# rc/c capacitance agreement (extract.tcl check).
#   tclsh tests/cases/extract/scale_caps.tcl IN OUT FACTOR
# Prints the totals before and after.  Exit 0 written, 2 nothing to scale or bad input.
source [file join [file dirname [info script]] .. .. .. tcl signoff common.tcl]

if {[llength $argv] != 3} { so::die "usage: scale_caps.tcl IN OUT FACTOR" }
lassign $argv in out factor
if {![string is double -strict $factor] || $factor <= 0} { so::die "bad factor $factor" }
set text [so::read_file $in]
set lines {}; set n 0
foreach l [split $text \n] {
    # capacitor lines "Cname a b value" (one line each, as extract.tcl writes them)
    if {[regexp {^([Cc]\S*\s+\S+\s+\S+\s+)(\S+)(.*)$} $l -> head v tail]} {
        set nv [expr {[so::spice_value $v] * $factor * 1e15}]
        set l [format "%s%.9gf%s" $head $nv $tail]
        incr n
    } elseif {[string match "+*" $l] && $n && [regexp {^[Cc]} [lindex $lines end]]} {
        so::die "$in: a capacitor continues on a '+' line; not handled"
    }
    lappend lines $l
}
if {!$n} { so::die "$in has no capacitor to scale" }
set new [join $lines \n]
lassign [so::netlist_caps $text $in] name t0
lassign [so::netlist_caps $new $out] - t1
so::write_file $out $new
puts [format "scaled %d capacitors of %s by %s: total %.4f fF -> %.4f fF" $n $name $factor [expr {$t0 * 1e15}] [expr {$t1 * 1e15}]]
