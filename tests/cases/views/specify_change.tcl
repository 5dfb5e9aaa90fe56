# one specify delay changed: the first delay pair "(rise, fall)" of a path gets its rise
# value + 0.010 (ns in a 1ns timescale)
proc bump_first {m} {
    regexp {^(\)\s*=\s*\(\s*)([0-9.]+)(.*)$} $m -> head v tail
    set dec [expr {[regexp {\.([0-9]+)} $v -> f] ? [string length $f] : 3}]
    return "$head[format %.${dec}f [expr {$v + 0.010}]]$tail"
}
text_edit $in $out {\)\s*=\s*\(\s*[0-9.]+} bump_first
