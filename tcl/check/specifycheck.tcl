# tcl/check/specifycheck.tcl -- gate 4.3: the specify delays of the Verilog timing view
# are the Liberty values they claim, recomputed here with the Liberty reader.
#   tclsh tcl/check/specifycheck.tcl TIMING_V LIBERTY
# The timing view states its table point in a comment of each module (or once for the
# file): "slew <number> ns" and "load <number> pF" (any wording around them).  Every
# specify path "(IN => OUT) = (RISE, FALL);" (also *>, edge and condition prefixes,
# min:typ:max triples: each member is checked) must equal cell_rise / cell_fall of the
# Liberty arc IN -> OUT interpolated at that point, to the rounding of the printed digits
# (half a unit of the last printed decimal).  Every Liberty arc needs a path and every
# path a Liberty arc.  Delays are converted with the file's `timescale unit to ns.
# Exit: 0 all equal, 1 a delay differs or an arc or path is missing, 2 set-up error.
source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] != 2} { zck::die "usage: specifycheck.tcl TIMING_V LIBERTY" }
lassign $argv vfile libfile
set text [zck::read_file $vfile]
if {[catch {liberty::read $libfile} lib]} { zck::die "cannot read $libfile: $lib" }

# timescale unit -> ns
set unit_ns 1.0
if {[regexp {`timescale\s+([0-9]+)\s*(s|ms|us|ns|ps|fs)\s*/} $text -> n u]} {
    set unit_ns [expr {$n * [dict get {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6} $u]}]
}

# the stated table point: per module, else the file's first statement
proc stated_point {chunk} {
    set s ""; set l ""
    regexp -nocase {slew[^0-9\n]*?([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*ns} $chunk -> s
    regexp -nocase {load[^0-9\n]*?([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*pf} $chunk -> l
    return [list $s $l]
}
lassign [stated_point $text] file_slew file_load

set nmod 0; set npath 0; set worst 0.0
set seen [dict create]
# module bodies: split at each endmodule (a Tcl regexp takes its greediness from its
# first quantifier, so one non-greedy module...endmodule pattern would not do)
set modules {}
foreach chunk [lrange [split [string map [list endmodule \x01] $text] \x01] 0 end-1] {
    if {[regexp -indices {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)} $chunk all nm]} {
        lappend modules [string range $chunk {*}$nm] [string range $chunk [lindex $all 1] end]
    }
}
foreach {mname body} $modules {
    if {[catch {liberty::cell $lib $mname} cnode]} { continue }
    incr nmod
    lassign [stated_point $body] slew load
    if {$slew eq ""} { set slew $file_slew }
    if {$load eq ""} { set load $file_load }
    if {$slew eq "" || $load eq ""} { zck::die "$mname: no stated table point (slew ... ns, load ... pF) in $vfile" }
    if {![regexp {specify(.*?)endspecify} $body -> spec]} { zck::fault "$mname: no specify block"; continue }
    regsub -all {//[^\n]*} $spec "" spec
    regsub -all {/\*.*?\*/} $spec "" spec
    # a path: optional `if (COND)`, then (IN => OUT) = (RISE, FALL);
    set paths [regexp -all -inline {(?:\mif\s*\(([^()]*(?:\([^()]*\)[^()]*)*)\)\s*)?\(\s*(?:posedge\s+|negedge\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*[-+]?\s*[=*]>\s*\(?\s*([A-Za-z_][A-Za-z0-9_]*)[^)]*\)?\s*\)\s*=\s*\(?([^;]*?)\)?\s*;} $spec]
    foreach {- cond in out delays} $paths {
        incr npath
        set cond [string map {" " ""} $cond]
        set ds [lmap d [split $delays ,] { string trim $d }]
        set tag [expr {$cond eq "" ? "$in => $out" : "if ($cond) $in => $out"}]
        if {[llength $ds] < 2} { zck::fault "$mname $tag: [llength $ds] delay value(s), want rise and fall"; continue }
        # the Liberty groups of the path: those whose sdf_cond is the path's condition
        set tgs [lmap tg [liberty::timings [liberty::pin $cnode $out] $in] {
            if {[string map {" " ""} [liberty::attr $tg sdf_cond ""]] ne $cond} continue; set tg }]
        if {![llength $tgs]} { zck::fault "$mname: specify path $tag has no Liberty arc under that condition"; continue }
        if {[dict exists $seen "$mname $in $out $cond"]} { zck::fault "$mname: specify path $tag stated twice"; continue }
        dict set seen "$mname $in $out $cond" 1
        foreach kind {cell_rise cell_fall} d [lrange $ds 0 1] {
            # the Liberty value of the arc: the largest over its timing groups (one for ours)
            set want [tcl::mathfunc::max {*}[lmap tg $tgs { liberty::lookup_at [liberty::table [liberty::group $tg $kind]] $slew $load }]]
            foreach member [split $d :] {
                set member [string trim $member]
                if {![string is double -strict $member]} { zck::fault "$mname $in => $out: '$member' is not a number"; continue }
                set dec [expr {[regexp {\.([0-9]+)} $member -> frac] ? [string length $frac] : 0}]
                set half [expr {0.5 * pow(10, -$dec) * $unit_ns + 1e-12}]
                set got [expr {$member * $unit_ns}]
                set use [expr {abs($got - $want) / $half}]
                set worst [expr {max($worst, $use)}]
                set line [format "%s %s %s: specify %s (%.6f ns), Liberty %.6f ns at slew %s ns load %s pF (rounding limit %.2g ns)" \
                    $mname $tag $kind $member $got $want $slew $load $half]
                if {$use > 1} { zck::fault $line } else { puts "  ok  $line" }
            }
        }
    }
    foreach p [liberty::groups $cnode pin] {
        foreach tg [liberty::groups $p timing] {
            set cond [string map {" " ""} [liberty::attr $tg sdf_cond ""]]
            if {[liberty::attr $tg when ""] ne "" && $cond eq ""} { zck::fault "$mname: Liberty arc [liberty::attr $tg related_pin] -> [liberty::name $p] when [liberty::attr $tg when] has no sdf_cond" }
            set k "$mname [liberty::attr $tg related_pin] [liberty::name $p] $cond"
            if {![dict exists $seen $k]} { zck::fault "$mname: Liberty arc [liberty::attr $tg related_pin] -> [liberty::name $p][expr {$cond eq "" ? "" : " if ($cond)"}] has no specify path"; dict set seen $k 1 }
        }
    }
}
foreach c [liberty::groups $lib cell] {
    if {![regexp "module\\s+[liberty::name $c]\\M" $text]} { zck::fault "cell [liberty::name $c] has no module in $vfile" }
}
if {$nmod == 0} { zck::die "no module of $vfile is a cell of $libfile" }
puts [format "specifycheck: %d module(s), %d path(s); largest difference %.0f %% of the rounding limit" $nmod $npath [expr {100 * $worst}]]
zck::finish "specifycheck [file tail $vfile]"
