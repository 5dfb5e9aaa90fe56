# one specify delay changed: the first delay pair "(rise, fall)" of a path in module
# MODULE (default: the first path of the file) gets its rise value + 0.010 (ns in a
# 1ns timescale)
proc bump_first {m} {
    regexp {^(\)\s*=\s*\(\s*)([0-9.]+)(.*)$} $m -> head v tail
    set dec [expr {[regexp {\.([0-9]+)} $v -> f] ? [string length $f] : 3}]
    return "$head[format %.${dec}f [expr {$v + 0.010}]]$tail"
}
set re {\)\s*=\s*\(\s*[0-9.]+}
set nth 1
if {[info exists module]} {
    set text [zck::read_file $in]
    if {![regexp -indices "\\mmodule\\s+$module\\M" $text at]} { zck::die "no module $module in $in" }
    set nth [expr {[llength [regexp -all -inline -- $re [string range $text 0 [lindex $at 0]]]] + 1}]
}
text_edit $in $out $re bump_first $nth
