# tests/cases/sim/model_dont_care.tcl -- tclsh model_dont_care.tcl IN.v OUT.v
# A copy of a model whose every output is x when A = B = 1 (the way a cell's model states
# the input states it is not meant to see): simcheck must leave those states undriven.
lassign $argv in out
set f [open $in]; set text [read $f]; close $f
set n [regsub -all -line {^(\s*assign\s+(\w+)\s*=\s*)(.*);$} $text {\1(A \& B) ? 1'bx : (\3);} text]
if {!$n} { puts stderr "no assign in $in"; exit 2 }
set f [open $out w]; puts -nonewline $f $text; close $f
puts "$n outputs undefined at A = B = 1 -> $out"
